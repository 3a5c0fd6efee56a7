"""Model parameter fits and model figures"""

import subprocess
import sys

import numpy as np
import pytest

from test_meas_bench import (
    P1E_HIGH, P2_HIGH, PERIOD, ROOT, clock, grid, periodic, write_wrdata,
)
from test_meas_sine import write_sine
from meas import model
from meas.waveform import MeasError, read_wrdata

# sampling network

def write_sampling(folder, ron, top=240.0, cs=1.02e-12, cf=1.02e-12, start=0.6, stop=1.2):
    volts = np.round(np.arange(start, stop + 1e-9, 0.01), 6)
    write_wrdata(folder / "sampling.txt", {
        "v-sweep": volts, "ron": ron(volts), "ron_top": np.full(len(volts), top),
    })
    levels = np.round(np.arange(start, stop + 1e-9, 0.02), 6)
    gate = 0.5e-12 + 0.5e-12 * (levels - 0.9)
    lines = [f"cs_f = {cs:.6e}", f"cf_f = {cf:.6e}"]
    lines += [f"level {v:g} lag_node {100 * (cs + cf + c):.9e} lag_cs {2e-9 + 100 * c:.9e} "
              f"lag_cf {2e-9:.9e}" for v, c in zip(levels, gate)]
    (folder / "sampling.log").write_text("\n".join(lines) + "\n")


def test_sampling_fit_recovers_the_resistance(tmp_path):
    write_sampling(tmp_path, lambda v: 20.0 + 5.0 * (v - 0.9) + 300.0 * (v - 0.9) ** 2)
    figures = model.sampling_parameters(tmp_path)
    assert figures["ron"][:3] == pytest.approx([20.0, 5.0, 300.0], abs=1e-6)
    assert figures["ron_vcm_ohm"] == pytest.approx(20.0)
    # largest at 1.1 V, smallest on the 10 mV grid at 0.89 V
    assert figures["ron_change_ohm"] == pytest.approx(33.0 - 19.98, rel=1e-6)
    assert figures["r_top_ohm"] == pytest.approx(80.0)
    assert figures["cs_f"] == pytest.approx(1.02e-12)
    assert figures["cg"][:2] == pytest.approx([0.5e-12, 0.5e-12], abs=1e-18)
    assert figures["cg_change_pf"] == pytest.approx(0.2, rel=1e-6)


def test_sampling_needs_range_and_capacitors(tmp_path):
    write_sampling(tmp_path, lambda v: 20.0 + 0 * v, start=0.8)
    with pytest.raises(MeasError, match="does not cover"):
        model.sampling_parameters(tmp_path)
    write_sampling(tmp_path, lambda v: 20.0 + 0 * v)
    lines = (tmp_path / "sampling.log").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("level") or float(line.split()[1]) >= 0.8]
    (tmp_path / "sampling.log").write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasError, match="do not cover"):
        model.sampling_parameters(tmp_path)
    (tmp_path / "sampling.log").write_text("cs_f = 1e-12\n")
    with pytest.raises(MeasError, match="no cf_f"):
        model.sampling_parameters(tmp_path)


# open-loop gain

def write_gain(folder, gain_db, points=np.round(np.arange(-0.8, 0.81, 0.1), 3)):
    lines = [f"vod {v:g} gain_db {gain_db(v):.6f}" for v in points]
    (folder / "gain.log").write_text("\n".join(lines) + "\nmin_gain_db = 0\n")


def test_gain_fit_follows_the_swing(tmp_path):
    write_gain(tmp_path, lambda v: -20.0 * np.log10(1e-5 * (1.0 + 3.0 * v * v)))
    figures = model.gain_parameters(tmp_path)
    assert figures["min_gain_db"] == pytest.approx(100.0 - 20.0 * np.log10(2.92), abs=1e-5)
    assert figures["inv_gain"] == pytest.approx([1e-5, 0.0, 3e-5, 0.0, 0.0], abs=1e-10)


def test_gain_needs_the_full_swing(tmp_path):
    write_gain(tmp_path, lambda v: 100.0, points=[-0.4, -0.2, 0.0, 0.2, 0.4, 0.6])
    with pytest.raises(MeasError, match="do not span"):
        model.gain_parameters(tmp_path)
    (tmp_path / "gain.log").write_text("no points\n")
    with pytest.raises(MeasError, match="0 gain points"):
        model.gain_parameters(tmp_path)


# closed loop and noise

def test_closed_loop_time_constant(tmp_path):
    (tmp_path / "closed_loop.log").write_text("bandwidth_hz = 1.0e8\nbeta = 0.44\n")
    figures = model.closed_loop_parameters(tmp_path)
    assert figures["tau_s"] == pytest.approx(1.0 / (2 * np.pi * 1e8))
    (tmp_path / "closed_loop.log").write_text("bandwidth_hz = 1.0e8\nbeta = 1.4\n")
    with pytest.raises(MeasError, match="out of range"):
        model.closed_loop_parameters(tmp_path)


def test_noise_adds_ktc(tmp_path):
    (tmp_path / "noise.log").write_text("amp_noise_uv2 = 20.5\n")
    figures = model.noise_parameters(tmp_path, 1e-12, 1e-12, 300.0)
    assert figures["amp_noise_v2"] == pytest.approx(20.5e-12)
    assert figures["ktc_v2"] == pytest.approx(2 * 1.380649e-23 * 300.0 * 2e-12 / 1e-24)
    (tmp_path / "noise.log").write_text("amp_noise_uv2 = nan\n")
    with pytest.raises(MeasError, match="no amp_noise_uv2"):
        model.noise_parameters(tmp_path, 1e-12, 1e-12, 300.0)


# slew rate of the stretched step

def write_step(folder, first, second, linear=0.2):
    # Two 1 us amplify phases, -0.8 to +0.8 V at rate first, then back at rate second
    phases = [(100e-9, 1100e-9), (1200e-9, 2200e-9)]
    time = grid(23)
    vd = np.full(len(time), -0.8)
    for (start, stop), rate, sign in zip(phases, (first, second), (1.0, -1.0)):
        edge = start + 0.1e-9
        begin = -0.8 * sign
        tau = linear / rate
        slewing = (1.6 - linear) / rate
        inside = time >= edge
        elapsed = time[inside] - edge
        ramp = begin + sign * np.minimum(rate * elapsed, 1.6 - linear)
        tail = sign * linear * (1 - np.exp(-np.maximum(elapsed - slewing, 0) / tau))
        vd[inside] = ramp + tail
    return write_wrdata(folder / "step.txt", {
        "time": time, "vd": vd, "p2": clock(time, phases),
    })


@pytest.mark.parametrize("first, second", [(100e6, 150e6), (150e6, 100e6)])
def test_slew_takes_the_slower_direction(tmp_path, first, second):
    slowest, rates = model.slew_rate(read_wrdata(write_step(tmp_path, first, second)))
    assert slowest == pytest.approx(100e6, rel=0.01)
    assert rates == pytest.approx([first, second], rel=0.01)


def test_slew_needs_two_long_phases(tmp_path):
    time = grid(5)
    write_wrdata(tmp_path / "step.txt", {
        "time": time, "vd": 0.1 * np.sin(1e7 * time), "p2": clock(time, periodic(5, P2_HIGH)),
    })
    with pytest.raises(MeasError, match="0 stretched p2 phases"):
        model.slew_rate(read_wrdata(tmp_path / "step.txt"))


# static error of the staircase

LEVELS = np.linspace(-0.4, 0.4, 8)


def write_staircase(folder, output):
    # Three warm-up periods, then each level for two periods; levels change 60 ns into a period
    periods = 3 + 2 * len(LEVELS)
    time = grid(periods)
    held = np.concatenate(([LEVELS[0]] * 3, np.repeat(LEVELS, 2)))
    index = np.clip(np.floor((time - 60e-9) / PERIOD).astype(int) + 1, 0, periods - 1)
    vin = held[index]
    reads = np.clip(np.floor((time - 50e-9) / PERIOD).astype(int), 0, periods - 1)
    vd = output(held[reads], reads)
    return write_wrdata(folder / "stage.txt", {
        "time": time, "vd": vd, "vin": vin,
        "p1e": clock(time, periodic(periods, P1E_HIGH)),
        "p2": clock(time, periodic(periods, P2_HIGH)),
    })


def test_static_error_keeps_the_odd_part(tmp_path):
    write_staircase(tmp_path, lambda v, k: 2 * v + 5e-5 * (2 * v) ** 2 + 2e-4 * (2 * v) ** 3)
    figures = model.static_error(tmp_path, 1e-12, 1e-12, 0.5, [0.0], 3)
    assert figures["err"] == pytest.approx([0.0, 0.0, 2e-4, 0.0, 0.0], abs=1e-9)


def test_static_error_skips_the_warm_up(tmp_path):
    # A start-up error on the three warm-up reads must not reach the fit
    write_staircase(tmp_path, lambda v, k: 2 * v + np.where(k < 3, 1e-3, 0.0))
    figures = model.static_error(tmp_path, 1e-12, 1e-12, 0.5, [0.0], 3)
    assert figures["bow_uv"] < 1e-3
    assert figures["vos_v"] == pytest.approx(0.0, abs=1e-9)


def test_static_error_fit_removes_offset_and_gain(tmp_path):
    cubic, offset, inv_gain, beta = 3e-4, 2e-3, 1e-4, 0.5
    write_staircase(tmp_path, lambda v, k: 2 * v + offset - 2 * v * inv_gain / beta
                    + cubic * (2 * v) ** 3)
    figures = model.static_error(tmp_path, 1e-12, 1e-12, beta, [inv_gain], 3)
    assert figures["levels"] == len(LEVELS)
    assert figures["vos_v"] == pytest.approx(offset / 2, abs=1e-9)
    assert figures["err"] == pytest.approx([0.0, 0.0, cubic, 0.0, 0.0], abs=1e-9)
    assert figures["bow_uv"] == pytest.approx(cubic * 0.512e6, rel=1e-6)


# model runs

def write_model_output(path, vout, count=64):
    k = np.arange(count)
    path.write_text("".join(f"{0.0:.6e} {v:.12e}\n" for v in vout(k)))
    return path


def test_spectrum_of_a_model_run(tmp_path):
    omega = 2 * np.pi * 7 / 64
    path = write_model_output(tmp_path / "run.txt",
                              lambda k: 0.8 * np.sin(omega * k) + 8e-5 * np.sin(3 * omega * k))
    figures = model.spectrum_figures(path, 7, 64)
    assert figures["h3_db"] == pytest.approx(-80.0, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(80.0, abs=0.01)
    with pytest.raises(MeasError, match="expected 4096"):
        model.spectrum_figures(path, 449, 4096)
    path.write_text("0.1 0.2\n0.3 x\n")
    with pytest.raises(MeasError):
        model.spectrum_figures(path, 7, 64)


@pytest.mark.parametrize("model_db, transistor_db", [(-80.0, -74.0), (-74.0, -80.0)])
def test_gap_is_the_absolute_difference(tmp_path, model_db, transistor_db):
    omega = 2 * np.pi * 7 / 64
    amplitude = 0.7
    path = write_model_output(tmp_path / "run.txt", lambda k: amplitude * np.sin(omega * k + 0.3)
                              + amplitude * 10 ** (model_db / 20) * np.sin(3 * (omega * k + 0.3)))
    write_sine(tmp_path, distortion={3: transistor_db})
    figures = model.gap_figures(path, tmp_path)
    assert figures["stimulus_model_h3_db"] == pytest.approx(model_db, abs=0.05)
    assert figures["stimulus_transistor_h3_db"] == pytest.approx(transistor_db, abs=0.05)
    assert figures["sfdr_gap_db"] == pytest.approx(6.0, abs=0.1)


def test_cli_fails_without_inputs(tmp_path):
    result = subprocess.run([sys.executable, "meas/model.py", "params", "--dir", str(tmp_path),
                             "--temp", "27"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sampling.txt: no such file" in result.stderr
