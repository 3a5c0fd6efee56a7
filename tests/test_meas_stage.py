"""Gain error figures of the stage bench"""

import numpy as np
import pytest

from test_meas_bench import (
    P1E_FALL, P1E_HIGH, P2_HIGH, PERIOD, assert_fails, clock, figures_of, grid, periodic,
    run_cli, write_wrdata,
)
from meas.fitting import line_fit, stage_figures
from meas.modes import measure_stage
from meas.sampling import stage_pairs
from meas.waveform import MeasError, read_wrdata

PERIODS = 14
SKIP = 2


def source(time):
    return 0.38 * np.sin(2 * np.pi * time / (12 * PERIOD) + 0.4)


def write_stage(folder, output, periods=PERIODS, p2_windows=None):
    # Hold each period's output from mid-period until the next one
    time = grid(periods)
    sampled = source(np.arange(periods) * PERIOD + P1E_FALL)
    held = output(sampled, np.arange(periods))
    index = np.floor((time - 50e-9) / PERIOD).astype(int)
    vd = np.where(index >= 0, held[np.clip(index, 0, periods - 1)], 0.0)
    windows = p2_windows or periodic(periods, P2_HIGH)
    return write_wrdata(folder / "stage.txt", {
        "time": time,
        "vd": vd,
        "vin": source(time),
        "p1e": clock(time, periodic(periods, P1E_HIGH)),
        "p2": clock(time, windows),
    })


def test_line_fit_exact():
    slope, intercept = line_fit([-1.0, 0.0, 2.0], [-1.5, 0.5, 4.5])
    assert slope == pytest.approx(2.0)
    assert intercept == pytest.approx(0.5)
    with pytest.raises(MeasError, match="does not vary"):
        line_fit([0.1, 0.1, 0.1], [0.2, 0.3, 0.2])


def test_stage_pairs_match_sample_to_read(tmp_path):
    wave = read_wrdata(write_stage(tmp_path, lambda vin, k: 2 * vin))
    pairs = stage_pairs(wave)
    assert len(pairs["vin"]) == PERIODS
    assert pairs["sample_s"] == pytest.approx(np.arange(PERIODS) * PERIOD + P1E_FALL, abs=1e-15)
    delay = pairs["read_s"] - pairs["sample_s"]
    assert delay == pytest.approx(np.full(PERIODS, 48.5e-9), abs=1e-15)
    assert pairs["vin"] == pytest.approx(source(pairs["sample_s"]), abs=1e-9)


def test_stage_ideal_with_offset(tmp_path):
    write_stage(tmp_path, lambda vin, k: 2 * vin + 5e-3)
    figures = figures_of(run_cli("stage", tmp_path))
    assert list(figures) == ["max_err_pct", "gain_fit", "offset_mv", "pairs"]
    assert figures["max_err_pct"] == pytest.approx(0.0, abs=1e-5)
    assert figures["gain_fit"] == pytest.approx(2.0, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(5.0, abs=1e-4)
    assert figures["pairs"] == PERIODS - SKIP


@pytest.mark.parametrize("gain, worst_pct", [(4.0, 40.0), (-2.0, 80.0), (1.0, 20.0)])
def test_stage_wrong_gain_is_large(tmp_path, gain, worst_pct):
    write_stage(tmp_path, lambda vin, k: gain * vin)
    figures = figures_of(run_cli("stage", tmp_path))
    assert figures["gain_fit"] == pytest.approx(gain, abs=1e-6)
    assert figures["max_err_pct"] > worst_pct


def test_stage_single_sample_error(tmp_path):
    faulty = 9
    write_stage(tmp_path, lambda vin, k: 2 * vin + 1e-3 + 0.8e-3 * (k == faulty))

    # Expect the error spread over the kept pairs around their mean
    pairs = PERIODS - SKIP
    expected = 100 * 0.8e-3 * (1 - 1 / pairs) / 1.6
    figures = measure_stage(read_wrdata(tmp_path / "stage.txt"), skip=SKIP, min_pairs=8)
    assert figures["max_err_pct"] == pytest.approx(expected, abs=1e-7)
    assert figures["offset_mv"] == pytest.approx(1.0 + 0.8 / pairs, abs=1e-6)

    printed = figures_of(run_cli("stage", tmp_path))
    assert printed["max_err_pct"] == pytest.approx(expected, abs=1e-5)


def test_stage_error_in_skipped_pair_is_ignored(tmp_path):
    write_stage(tmp_path, lambda vin, k: 2 * vin + 0.5 * (k == 1))
    figures = figures_of(run_cli("stage", tmp_path, "--skip", "2"))
    assert figures["max_err_pct"] == pytest.approx(0.0, abs=1e-5)
    figures = figures_of(run_cli("stage", tmp_path, "--skip", "1"))
    assert figures["max_err_pct"] > 25


def test_stage_figures_from_pairs():
    vin = np.array([-0.3, -0.1, 0.1, 0.3])
    figures = stage_figures(vin, 2 * vin + np.array([0.0, 0.0, 1.6e-3, 0.0]))
    assert figures["max_err_pct"] == pytest.approx(100 * 1.2e-3 / 1.6)
    assert figures["offset_mv"] == pytest.approx(0.4)
    assert figures["pairs"] == 4


def test_stage_too_few_pairs_fails(tmp_path):
    write_stage(tmp_path, lambda vin, k: 2 * vin, periods=9)
    assert_fails(run_cli("stage", tmp_path), "7 pairs after skipping 2, need 8")
    figures = figures_of(run_cli("stage", tmp_path, "--min-pairs", "7"))
    assert figures["pairs"] == 7


def test_stage_missing_p2_fall_fails(tmp_path):
    windows = periodic(PERIODS, P2_HIGH)
    windows[5:7] = [(windows[5][0], windows[6][1])]
    write_stage(tmp_path, lambda vin, k: 2 * vin, p2_windows=windows)
    assert_fails(run_cli("stage", tmp_path), "no p2 fall between")


def test_stage_missing_vin_fails(tmp_path):
    path = write_stage(tmp_path, lambda vin, k: 2 * vin)
    path.write_text(path.read_text().replace(" vin ", " vip ", 1))
    assert_fails(run_cli("stage", tmp_path), "no column vin")
