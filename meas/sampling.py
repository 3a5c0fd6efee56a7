"""Reads at clock edges"""

import numpy as np

from meas.edges import crossings
from meas.waveform import MeasError

READ_BEFORE_S = 0.5e-9


def value_at(time, values, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasError("read instant outside the simulated time")
    return np.interp(instants, time, values)


def read_instants(time, clock, read_before=READ_BEFORE_S, name="p2"):
    instants = crossings(time, clock, "fall", name) - read_before

    # Drop a read that would land before the record starts. Only the first edge can do that.
    return instants[instants >= time[0]]


def read_samples(wave, column="vd", clock="p2", read_before=READ_BEFORE_S):
    wave.require("time", column, clock)
    instants = read_instants(wave.time, wave[clock], read_before, clock)
    return instants, value_at(wave.time, wave[column], instants)


def stage_pairs(wave, read_before=READ_BEFORE_S):
    wave.require("time", "vd", "vin", "p1e", "p2")
    time = wave.time
    samples = crossings(time, wave["p1e"], "fall", "p1e")
    falls = crossings(time, wave["p2"], "fall", "p2")

    # Match each p1e fall with the next p2 fall
    following = np.searchsorted(falls, samples, side="right")
    complete = following < len(falls)
    samples, amplify_ends = samples[complete], falls[following[complete]]

    # Require each amplify phase to end before the next sample
    late = np.flatnonzero(amplify_ends[:-1] >= samples[1:])
    if late.size:
        first = late[0]
        raise MeasError(
            f"no p2 fall between the p1e falls at {samples[first] * 1e9:.3f} ns "
            f"and {samples[first + 1] * 1e9:.3f} ns"
        )

    reads = amplify_ends - read_before
    return {
        "sample_s": samples,
        "vin": value_at(time, wave["vin"], samples),
        "read_s": reads,
        "vd": value_at(time, wave["vd"], reads),
    }
