"""Start-up and offset figures"""

import numpy as np
import pytest

from test_meas_bench import (
    EDGE, P2_HIGH, PERIOD, assert_fails, clock, figures_of, grid, p2_reads, periodic, run_cli,
    write_wrdata,
)
from meas.modes import measure_offset, measure_startup
from meas.waveform import read_wrdata

PERIODS = 60
TAU = 0.5e-6
WAKE_PERIOD = 10
WAKE_FALL = WAKE_PERIOD * PERIOD + EDGE / 2


def write_record(folder, mode, output, periods=PERIODS):
    time = grid(periods)
    return write_wrdata(folder / f"{mode}.txt", {
        "time": time,
        "vd": output(time),
        "p2": clock(time, periodic(periods, P2_HIGH)),
    })


def settled_read(reads, values, band):
    for k in range(len(values)):
        if all(abs(v - values[-1]) <= band for v in values[k:]):
            return reads[k]


# Start-up

def test_startup_converged(tmp_path):
    def charge(time):
        return 0.8 * (1 - np.exp(-time / TAU))
    write_record(tmp_path, "startup", charge)
    reads = p2_reads(PERIODS)
    expected = settled_read(reads, charge(reads), 1.6e-3)
    assert expected == pytest.approx(3.1976e-6, abs=1e-12)

    figures = figures_of(run_cli("startup", tmp_path))
    assert list(figures) == ["time_us", "final_v", "samples"]
    assert figures["time_us"] == pytest.approx(expected * 1e6, abs=1e-4)
    assert figures["final_v"] == pytest.approx(charge(reads[-1]), abs=1e-6)
    assert figures["samples"] == PERIODS


def test_startup_late_excursion(tmp_path):
    # A single read that leaves the band late must move the answer past it
    def charge(time):
        values = 0.8 * (1 - np.exp(-time / TAU))
        return values + 3e-3 * ((time > 45 * PERIOD) & (time < 46 * PERIOD))
    write_record(tmp_path, "startup", charge)
    figures = measure_startup(read_wrdata(tmp_path / "startup.txt"))
    assert figures["time_us"] == pytest.approx((46 * PERIOD + 97.6e-9) * 1e6, abs=1e-9)


def test_startup_not_converged_gives_run_length(tmp_path):
    write_record(tmp_path, "startup", lambda time: 0.7 * (1 - np.exp(-time / TAU)))
    figures = figures_of(run_cli("startup", tmp_path))
    assert figures["time_us"] == pytest.approx(PERIODS * PERIOD * 1e6, abs=1e-6)
    assert figures["final_v"] == pytest.approx(0.7, abs=1e-4)


def test_startup_accuracy_and_ideal_options(tmp_path):
    # Settle 5 mV short of the ideal 0.8 V, inside 1 % but outside 0.5 %
    write_record(tmp_path, "startup", lambda time: 0.795 * (1 - np.exp(-time / TAU)))
    figures = figures_of(run_cli("startup", tmp_path))
    assert figures["time_us"] == pytest.approx(3.1976, abs=1e-4)
    figures = figures_of(run_cli("startup", tmp_path, "--accuracy", "0.005"))
    assert figures["time_us"] == pytest.approx(6.0, abs=1e-6)
    figures = figures_of(run_cli("startup", tmp_path, "--ideal", "-0.795"))
    assert figures["time_us"] == pytest.approx(6.0, abs=1e-6)


def test_startup_without_reads_fails(tmp_path):
    time = grid(1)
    write_wrdata(tmp_path / "startup.txt", {
        "time": time, "vd": time, "p2": clock(time, [(52e-9, 200e-9)]),
    })
    assert_fails(run_cli("startup", tmp_path), "0 reads")


# Wake-up from power-down

def write_wake_record(folder, clocks_from=WAKE_PERIOD, pd_high=None):
    time = grid(PERIODS)
    vd = np.where(time > WAKE_FALL, 0.8 * (1 - np.exp(-(time - WAKE_FALL) / TAU)), 0.0)
    intervals = [(k * PERIOD + P2_HIGH[0], k * PERIOD + P2_HIGH[1])
                 for k in range(clocks_from, PERIODS)]
    return write_wrdata(folder / "startup.txt", {
        "time": time,
        "vd": vd,
        "p2": clock(time, intervals),
        "pd": clock(time, pd_high or [(-EDGE, WAKE_PERIOD * PERIOD)]),
    })


@pytest.mark.parametrize("clocks_from", [WAKE_PERIOD, 0])
def test_wake_measured_from_pd_fall(tmp_path, clocks_from):
    # Reads taken while pd is high must not count, whether or not the clocks ran
    write_wake_record(tmp_path, clocks_from)
    reads = p2_reads(PERIODS)[WAKE_PERIOD:]
    values = 0.8 * (1 - np.exp(-(reads - WAKE_FALL) / TAU))
    expected = settled_read(reads, values, 1.6e-3) - WAKE_FALL
    assert expected == pytest.approx(3.0975e-6, abs=1e-12)

    figures = figures_of(run_cli("startup", tmp_path, "--origin", "pd"))
    assert figures["time_us"] == pytest.approx(expected * 1e6, abs=1e-4)
    assert figures["samples"] == PERIODS - WAKE_PERIOD

    # Without the origin the figure counts from t = 0
    figures = figures_of(run_cli("startup", tmp_path))
    assert figures["time_us"] == pytest.approx((expected + WAKE_FALL) * 1e6, abs=1e-4)


def test_wake_not_converged_gives_time_to_run_end(tmp_path):
    write_wake_record(tmp_path)
    figures = measure_startup(read_wrdata(tmp_path / "startup.txt"), ideal=0.9, origin="pd")
    assert figures["time_us"] == pytest.approx((PERIODS * PERIOD - WAKE_FALL) * 1e6, abs=1e-6)


@pytest.mark.parametrize("pd_high, fragment", [
    ([(30 * PERIOD, 70 * PERIOD)], "pd falls 0 times"),
    ([(-EDGE, 5 * PERIOD), (7 * PERIOD, WAKE_PERIOD * PERIOD)], "pd falls 2 times"),
])
def test_wake_needs_one_pd_fall(tmp_path, pd_high, fragment):
    # A pd that rises where it should fall, or falls twice, has no single origin
    write_wake_record(tmp_path, pd_high=pd_high)
    assert_fails(run_cli("startup", tmp_path, "--origin", "pd"), fragment)


def test_wake_without_pd_column_fails(tmp_path):
    write_record(tmp_path, "startup", lambda time: 0.8 * (1 - np.exp(-time / TAU)))
    assert_fails(run_cli("startup", tmp_path, "--origin", "pd"), "no column pd")


# Offset

@pytest.mark.parametrize("sign", [1, -1])
def test_offset_average_of_last_reads(tmp_path, sign):
    # Step the output each period so only the last three reads share the answer
    periods = 8
    levels = sign * np.array([9, 9, 9, 9, 9, 2, 3, 4]) * 1e-3

    def output(time):
        return levels[np.clip((time // PERIOD).astype(int), 0, periods - 1)]
    write_record(tmp_path, "offset", output, periods=periods)

    figures = figures_of(run_cli("offset", tmp_path))
    assert list(figures) == ["vos_mv", "vd_mv"]
    assert figures["vd_mv"] == pytest.approx(sign * 3.0, abs=1e-6)
    assert figures["vos_mv"] == pytest.approx(sign * 1.5, abs=1e-6)

    figures = measure_offset(read_wrdata(tmp_path / "offset.txt"), count=4)
    assert figures["vd_mv"] == pytest.approx(sign * 4.5)


def test_offset_too_few_reads_fails(tmp_path):
    write_record(tmp_path, "offset", lambda time: np.full_like(time, 1e-3), periods=2)
    assert_fails(run_cli("offset", tmp_path), "2 reads, need 3")
