"""Coherent spectrum figures"""

import math

import numpy as np

from meas.waveform import MeasError

HARMONICS = range(2, 10)
REPORTED_HARMONICS = (2, 3, 5)

# Clamp ratios to +-300 dB so an ideal record prints a number rather than inf
FLOOR = 1e-30


def power_spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    count = len(samples)

    # Scale each bin to the mean square of its component
    power = 2.0 * np.abs(np.fft.rfft(samples) / count) ** 2
    power[0] /= 2.0
    if count % 2 == 0:
        power[-1] /= 2.0
    return power


def harmonic_bin(order, cycles, count):
    folded = (order * cycles) % count
    return count - folded if folded > count // 2 else folded


def relative_db(power, carrier):
    return 10.0 * math.log10(max(power / carrier, FLOOR))


def tone_figures(samples, cycles):
    count = len(samples)
    if not 0 < cycles < count / 2:
        raise MeasError(f"{cycles} cycles does not fit {count} samples")

    # Check the tone bin
    power = power_spectrum(samples)
    tone = 1 + int(np.argmax(power[1:]))
    if tone != cycles:
        raise MeasError(f"largest bin is {tone}, expected the tone in bin {cycles}")
    carrier = float(power[cycles])
    if carrier <= 0.0:
        raise MeasError("no tone in the samples")

    # Locate folded harmonics
    bins = {order: harmonic_bin(order, cycles, count) for order in HARMONICS}
    clashes = [order for order, index in bins.items() if index in (0, cycles)]
    if clashes:
        raise MeasError(
            f"harmonic {clashes[0]} of {cycles} cycles in {count} samples "
            f"folds onto DC or the tone"
        )
    distortion = float(sum(power[index] for index in set(bins.values())))

    # Sum everything but DC and the tone
    others = np.delete(power, [0, cycles])

    figures = {
        "sfdr_db": -relative_db(float(others.max()), carrier),
        "sndr_db": -relative_db(float(others.sum()), carrier),
        "thd_db": relative_db(distortion, carrier),
    }
    for order in REPORTED_HARMONICS:
        figures[f"h{order}_db"] = relative_db(float(power[bins[order]]), carrier)
    figures["amplitude_v"] = math.sqrt(2.0 * carrier)
    return figures
