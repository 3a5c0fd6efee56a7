"""Settling figures of the step bench"""

import numpy as np
import pytest

from test_meas_bench import (
    EDGE, P2_HIGH, PERIOD, SUPPLY, assert_fails, clock, figures_of, grid, run_cli, write_wrdata,
)
from meas.modes import measure_step
from meas.settling import settle_time
from meas.waveform import read_wrdata

TOL = 0.8e-3
LONG = 1000e-9
PERIODS = 30

# Two stretched amplify phases among ordinary ones
STARTS = (352e-9, 1552e-9)
WINDOWS = [
    P2_HIGH,
    (PERIOD + P2_HIGH[0], PERIOD + P2_HIGH[1]),
    (2 * PERIOD + P2_HIGH[0], 2 * PERIOD + P2_HIGH[1]),
    (STARTS[0], STARTS[0] + LONG),
    (1452e-9, 1498e-9),
    (STARTS[1], STARTS[1] + LONG),
    (2652e-9, 2698e-9),
]


def settle_ns(edge, final, tau):
    return tau * np.log(abs(edge - final) / TOL) * 1e9


def write_step(folder, steps, windows=WINDOWS, invert=False):
    # Hold each edge value from 20 ns ahead, then decay to the final value
    time = grid(PERIODS)
    vd = np.zeros_like(time)
    for start, (edge, final, tau) in zip(STARTS, steps):
        rise = start + EDGE / 2
        vd[time >= rise - 20e-9] = edge
        after = time >= rise
        vd[after] = final + (edge - final) * np.exp(-(time[after] - rise) / tau)
    p2 = clock(time, windows)
    return write_wrdata(folder / "step.txt", {
        "time": time,
        "vd": vd,
        "p2": SUPPLY - p2 if invert else p2,
    })


def test_settle_time_exponential():
    time = np.arange(20001) * 0.05e-9
    values = 0.5 - 1.0 * np.exp(-time / 12e-9)
    expected = 12e-9 * np.log(1.0 / TOL)
    settle = settle_time(time, values, 0.0, time[-1], 0.5, TOL)
    assert settle == pytest.approx(expected, abs=0.05e-12)


def test_settle_time_edge_cases():
    time = np.arange(11) * 1e-9
    assert settle_time(time, np.full(11, 0.3), 0.0, 10e-9, 0.3, TOL) == 0.0
    values = np.full(11, 0.3)
    values[9] = 0.31
    assert settle_time(time, values, 0.0, 9.5e-9, 0.3, TOL) == pytest.approx(9.5e-9)
    values[4] = 0.29
    values[9] = 0.3
    assert settle_time(time, values, 1e-9, 10e-9, 0.3, TOL) == pytest.approx(
        4e-9 + (0.01 - TOL) / 0.01 * 1e-9 - 1e-9
    )


# Worse phase picked in either order
CASES = {
    "up first, up slower": [(-0.62, 0.71, 30e-9), (0.71, -0.64, 9e-9)],
    "up first, down slower": [(-0.62, 0.71, 9e-9), (0.71, -0.64, 30e-9)],
    "down first, up slower": [(0.6, -0.66, 8e-9), (-0.66, 0.69, 25e-9)],
    "down first, down slower": [(0.6, -0.66, 25e-9), (-0.66, 0.69, 8e-9)],
}


@pytest.mark.parametrize("case", CASES)
def test_step_picks_worse_phase(tmp_path, case):
    steps = CASES[case]
    write_step(tmp_path, steps)
    figures = figures_of(run_cli("step", tmp_path))
    assert list(figures) == [
        "settle_ns", "settle_up_ns", "settle_down_ns",
        "vd_edge_up_v", "vd_edge_down_v", "final_up_v", "final_down_v",
    ]

    up, down = sorted(steps, key=lambda step: step[1], reverse=True)
    assert figures["settle_up_ns"] == pytest.approx(settle_ns(*up), abs=0.05)
    assert figures["settle_down_ns"] == pytest.approx(settle_ns(*down), abs=0.05)
    assert figures["settle_ns"] == max(figures["settle_up_ns"], figures["settle_down_ns"])
    assert figures["settle_ns"] == pytest.approx(max(settle_ns(*up), settle_ns(*down)), abs=0.05)
    assert figures["vd_edge_up_v"] == pytest.approx(up[0], abs=1e-6)
    assert figures["vd_edge_down_v"] == pytest.approx(down[0], abs=1e-6)
    assert figures["final_up_v"] == pytest.approx(up[1], abs=1e-6)
    assert figures["final_down_v"] == pytest.approx(down[1], abs=1e-6)


def test_step_function_matches_analytic(tmp_path):
    steps = CASES["up first, up slower"]
    figures = measure_step(read_wrdata(write_step(tmp_path, steps)))
    assert figures["settle_up_ns"] == pytest.approx(settle_ns(*steps[0]), abs=0.05)
    assert figures["settle_down_ns"] == pytest.approx(settle_ns(*steps[1]), abs=0.05)
    assert figures["settle_ns"] == figures["settle_up_ns"]


def test_step_tolerance_option(tmp_path):
    steps = CASES["up first, down slower"]
    write_step(tmp_path, steps)
    figures = figures_of(run_cli("step", tmp_path, "--tol", "1.6e-3"))
    edge, final, tau = steps[1]
    expected = tau * np.log(abs(edge - final) / 1.6e-3) * 1e9
    assert figures["settle_down_ns"] == pytest.approx(expected, abs=0.05)


# Refusals

def test_step_inverted_p2_fails(tmp_path):
    write_step(tmp_path, CASES["up first, up slower"], invert=True)
    assert_fails(run_cli("step", tmp_path), "0 p2 phases longer than 500 ns")


def test_step_single_long_phase_fails(tmp_path):
    windows = WINDOWS[:5] + [(STARTS[1], STARTS[1] + 46e-9)] + WINDOWS[6:]
    write_step(tmp_path, CASES["up first, up slower"], windows=windows)
    assert_fails(run_cli("step", tmp_path), "1 p2 phases longer than 500 ns, expected 2")


def test_step_same_sign_fails(tmp_path):
    write_step(tmp_path, [(-0.62, 0.71, 9e-9), (0.71, 0.2, 9e-9)])
    assert_fails(run_cli("step", tmp_path), "opposite signs")


def test_step_min_phase_option(tmp_path):
    write_step(tmp_path, CASES["up first, up slower"])
    assert_fails(run_cli("step", tmp_path, "--min-phase", "40e-9"), "7 p2 phases")
