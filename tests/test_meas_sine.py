"""Spectrum figures of the sine bench"""

import numpy as np
import pytest

from test_meas_bench import (
    P2_HIGH, PERIOD, assert_fails, clock, figures_of, grid, p2_reads, periodic, run_cli,
    write_wrdata,
)
from meas.modes import measure_sine
from meas.sampling import read_samples
from meas.spectrum import harmonic_bin, power_spectrum, tone_figures
from meas.waveform import read_wrdata

SAMPLES = 64
CYCLES = 7
SKIP = 4
AMPLITUDE = 0.7
DISTORTION = {2: -80.0, 3: -70.0}
PERIODS = SKIP + SAMPLES + 3


def tone(time, amplitude=AMPLITUDE, cycles=CYCLES, distortion=DISTORTION):
    omega = 2 * np.pi * cycles / (SAMPLES * PERIOD)
    signal = amplitude * np.sin(omega * time + 0.3)
    for order, level in distortion.items():
        signal += amplitude * 10 ** (level / 20) * np.sin(order * (omega * time + 0.3) + 1.1)
    return signal


def write_sine(folder, periods=PERIODS, **options):
    time = grid(periods)
    return write_wrdata(folder / "sine.txt", {
        "time": time,
        "vd": tone(time, **options),
        "p2": clock(time, periodic(periods, P2_HIGH)),
    })


@pytest.fixture
def sine_figures(tmp_path):
    write_sine(tmp_path)
    return figures_of(run_cli("sine", tmp_path, "--skip", "4"))


# Spectrum helpers

def test_harmonic_bins_fold_about_nyquist():
    assert [harmonic_bin(k, 7, 64) for k in range(2, 10)] == [14, 21, 28, 29, 22, 15, 8, 1]
    assert harmonic_bin(2, 5, 15) == 5
    assert harmonic_bin(3, 5, 15) == 0


def test_power_is_mean_square_per_bin():
    count = np.arange(64)
    samples = 0.5 + 0.3 * np.cos(2 * np.pi * 5 * count / 64) + 0.1 * np.cos(np.pi * count)
    power = power_spectrum(samples)
    assert power[0] == pytest.approx(0.25)
    assert power[5] == pytest.approx(0.3 ** 2 / 2)
    assert power[32] == pytest.approx(0.1 ** 2)
    assert power.sum() == pytest.approx(np.mean(samples ** 2))


def test_tone_figures_from_samples():
    count = np.arange(SAMPLES)
    phase = 2 * np.pi * CYCLES * count / SAMPLES
    samples = 0.4 * np.sin(phase) + 0.4e-3 * np.sin(5 * phase) + 0.01
    figures = tone_figures(samples, CYCLES)
    assert figures["amplitude_v"] == pytest.approx(0.4, rel=1e-12)
    assert figures["h5_db"] == pytest.approx(-60.0, abs=1e-9)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=1e-9)
    assert figures["h2_db"] == pytest.approx(-300.0)


# Known answers

def test_sine_known_distortion(sine_figures):
    assert list(sine_figures) == [
        "sfdr_db", "sndr_db", "thd_db", "h2_db", "h3_db", "h5_db", "amplitude_v",
    ]
    distortion_db = 10 * np.log10(1e-7 + 1e-8)
    assert sine_figures["sfdr_db"] == pytest.approx(70.0, abs=0.01)
    assert sine_figures["h3_db"] == pytest.approx(-70.0, abs=0.01)
    assert sine_figures["h2_db"] == pytest.approx(-80.0, abs=0.01)
    assert sine_figures["h5_db"] < -150
    assert sine_figures["thd_db"] == pytest.approx(distortion_db, abs=0.01)
    assert sine_figures["sndr_db"] == pytest.approx(-distortion_db, abs=0.01)
    assert sine_figures["amplitude_v"] == pytest.approx(AMPLITUDE, rel=1e-5)


def test_sine_doubled_amplitude(tmp_path, sine_figures):
    write_sine(tmp_path, amplitude=2 * AMPLITUDE)
    doubled = figures_of(run_cli("sine", tmp_path))
    assert doubled["sfdr_db"] == pytest.approx(sine_figures["sfdr_db"], abs=1e-3)
    assert doubled["amplitude_v"] == pytest.approx(2 * sine_figures["amplitude_v"], rel=1e-5)


def test_sine_skips_first_reads(tmp_path):
    # Spoil reads around the skip boundary; only a kept read may change the figures
    wave = read_wrdata(write_sine(tmp_path, periods=SKIP + SAMPLES))
    reference = measure_sine(wave, skip=SKIP, samples=SAMPLES, cycles=CYCLES)
    clean = wave["vd"].copy()

    wave.columns["vd"][wave.time < SKIP * PERIOD] = 0.5
    assert measure_sine(wave, skip=SKIP, samples=SAMPLES, cycles=CYCLES) == pytest.approx(reference)

    wave.columns["vd"][:] = clean
    wave.columns["vd"][wave.time < (SKIP + 1) * PERIOD] = 0.5
    spoiled = measure_sine(wave, skip=SKIP, samples=SAMPLES, cycles=CYCLES)
    assert spoiled["sfdr_db"] < reference["sfdr_db"] - 10


def test_sine_reads_at_p2_fall(tmp_path):
    # Make vd a ramp in time so each read returns its own instant
    periods = 70
    time = grid(periods)
    path = write_wrdata(tmp_path / "sine.txt", {
        "time": time, "vd": time, "p2": clock(time, periodic(periods, P2_HIGH)),
    })
    instants, values = read_samples(read_wrdata(path))
    assert instants == pytest.approx(p2_reads(periods), abs=1e-15)
    assert values == pytest.approx(p2_reads(periods), abs=1e-15)


# Refusals

def test_sine_wrong_bin_fails(tmp_path):
    write_sine(tmp_path, cycles=5)
    assert_fails(run_cli("sine", tmp_path), "largest bin is 5")
    write_sine(tmp_path)
    assert_fails(run_cli("sine", tmp_path, "--cycles", "9"), "largest bin is 7")


def test_sine_too_few_samples_fails(tmp_path):
    write_sine(tmp_path, periods=SKIP + SAMPLES - 1)
    assert_fails(run_cli("sine", tmp_path), "need 64 after skipping 4")
    write_sine(tmp_path, periods=SKIP + SAMPLES)
    figures_of(run_cli("sine", tmp_path))


def test_sine_truncated_file_fails(tmp_path):
    path = write_sine(tmp_path)
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 17])
    assert_fails(run_cli("sine", tmp_path), "fields")


def test_sine_garbled_number_fails(tmp_path):
    path = write_sine(tmp_path)
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].replace("e-", "e--", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_cli("sine", tmp_path), "line 1001")


def test_sine_nan_fails(tmp_path):
    path = write_sine(tmp_path)
    lines = path.read_text().splitlines()
    fields = lines[2000].split()
    lines[2000] = "  ".join([fields[0], "nan", fields[2]])
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_cli("sine", tmp_path), "not finite")


def test_sine_missing_file_fails(tmp_path):
    assert_fails(run_cli("sine", tmp_path), "no such file")


def test_sine_missing_column_fails(tmp_path):
    time = grid(PERIODS)
    write_wrdata(tmp_path / "sine.txt", {"time": time, "vout": tone(time),
                                         "p2": clock(time, periodic(PERIODS, P2_HIGH))})
    assert_fails(run_cli("sine", tmp_path), "no column vd")
