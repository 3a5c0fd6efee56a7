"""Real-number model of the stage"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "decabo_stage.sv"
BENCH = ROOT / "model" / "decabo_tb.sv"
CASES = ROOT / "tests" / "cases" / "model"
BOLTZMANN = 1.380649e-23

IDEAL = {
    "temp_k": 300.0, "cs_f": 1e-12, "cf_f": 1e-12, "rs_ohm": 0.0, "r_top_ohm": 0.0, "vcm_v": 0.9,
    "ron_0": 0.0, "ron_1": 0.0, "ron_2": 0.0, "ron_3": 0.0, "ron_4": 0.0,
    "cg_0": 0.0, "cg_1": 0.0, "cg_2": 0.0, "cg_3": 0.0, "cg_4": 0.0,
    "err_1": 0.0, "err_2": 0.0, "err_3": 0.0, "err_4": 0.0, "err_5": 0.0, "vos_v": 0.0,
    "inv_gain_0": 0.0, "inv_gain_1": 0.0, "inv_gain_2": 0.0, "inv_gain_3": 0.0, "inv_gain_4": 0.0,
    "beta": 0.5, "tau_s": 1e-15, "slew_v_per_s": 1e15, "t_amp_s": 45.5e-9, "amp_noise_v2": 0.0,
}

# rounding of the double arithmetic, far below any figure of the stage
EXACT_V = 1e-12


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed; the model tests need Icarus Verilog")
    return path


def build(folder, model=MODEL):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model.vvp"
    result = subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), str(model), str(BENCH)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return binary


def write_params(path, values, cut=None):
    lines = [f"{name} {value!r}" for name, value in values.items()] + ["end"]
    path.write_text("\n".join(lines[:cut]) + "\n")
    return path


def run(binary, params, *options):
    out = binary.parent / "out.txt"
    out.unlink(missing_ok=True)
    result = subprocess.run([tool("vvp"), "-n", str(binary), f"+params={params}", f"+out={out}",
                             *options], capture_output=True, text=True)
    data = np.loadtxt(out, ndmin=2) if result.returncode == 0 else None
    return result, data


def twice_error(data):
    return float(np.max(np.abs(data[:, 1] - 2.0 * data[:, 0])))


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return build(tmp_path_factory.mktemp("model"))


def test_ideal_parameters_give_twice_the_input(binary, tmp_path):
    params = write_params(tmp_path / "ideal.params", IDEAL)
    result, data = run(binary, params, "+samples=64", "+cycles=7")
    assert result.returncode == 0, result.stdout
    assert len(data) == 64
    assert np.ptp(data[:, 0]) > 0.7
    assert twice_error(data) <= EXACT_V


def stimulus(path, differential):
    rows = [f"{0.9 + v / 2!r} {0.9 - v / 2!r} 0 0" for v in differential]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_slew_and_time_constant_give_the_analytic_error(binary, tmp_path):
    slew, tau, t_amp = 20e6, 5e-9, 45.5e-9
    values = dict(IDEAL, slew_v_per_s=slew, tau_s=tau, t_amp_s=t_amp)
    params = write_params(tmp_path / "slow.params", values)
    inputs = [0.0, 0.4, -0.4, -0.4, -0.39]
    result, data = run(binary, params, f"+stimulus={stimulus(tmp_path / 'steps.txt', inputs)}")
    assert result.returncode == 0, result.stdout

    # Linear range 0.1 V. Each step slews until 0.1 V is left, then settles for the rest.
    linear = slew * tau
    first = 0.8 - linear * math.exp(-(t_amp - (0.8 - linear) / slew) / tau)
    second = first - slew * t_amp
    slewing = (second + 0.8 - linear) / slew
    third = -0.8 + linear * math.exp(-(t_amp - slewing) / tau)
    fourth = -0.78 + (third + 0.78) * math.exp(-t_amp / tau)
    expected = [0.0, first, second, third, fourth]
    assert (first + 0.8 - linear) / slew > t_amp
    assert data[:, 1] == pytest.approx(expected, abs=1e-9)


def test_lag_follows_the_sampling_network(binary, tmp_path):
    values = dict(IDEAL, rs_ohm=100.0, ron_0=50.0, ron_2=1000.0, cg_0=0.4e-12, r_top_ohm=30.0)
    params = write_params(tmp_path / "lag.params", values)
    path = tmp_path / "slope.txt"
    path.write_text("1.0 0.8 1e6 -1e6\n")
    result, data = run(binary, params, f"+stimulus={path}")
    assert result.returncode == 0, result.stdout

    # Ron is 60 ohm 0.1 V either side of vcm. Each plate lags by
    # 100 (2 + 0.4) pF + 60 (1 + 0.1) pF + 30 x 2 pF = 366 ps.
    assert data[0, 1] == pytest.approx(2 * (0.2 - 2 * 366e-12 * 1e6), abs=1e-12)


def test_dc_noise_matches_ktc_and_amplifier(binary, tmp_path):
    amp_noise = 2e-8
    params = write_params(tmp_path / "noisy.params", dict(IDEAL, amp_noise_v2=amp_noise))
    result, data = run(binary, params, "+dc=0.2", "+samples=20000", "+noise=1", "+seed=7")
    assert result.returncode == 0, result.stdout
    expected = 2 * BOLTZMANN * 300.0 * 2e-12 / 1e-12 ** 2 + amp_noise
    assert np.var(data[:, 1]) == pytest.approx(expected, rel=0.05)
    assert np.mean(data[:, 1]) == pytest.approx(0.4, abs=1e-5)

    # Noise off leaves the DC exact
    result, data = run(binary, params, "+dc=0.2", "+samples=100", "+noise=0")
    assert np.ptp(data[:, 1]) == 0.0


def planted(tmp_path, patch):
    copy = tmp_path / "copy"
    (copy / "model").mkdir(parents=True)
    shutil.copy(MODEL, copy / "model")
    result = subprocess.run([tool("patch"), "-p1", "-s", "-i", str(CASES / patch)], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return build(tmp_path / "build", copy / "model" / "decabo_stage.sv")


@pytest.mark.parametrize("patch", ["doubled_gain.patch", "inverted_output.patch"])
def test_planted_bug_is_caught(tmp_path, patch):
    faulty = planted(tmp_path, patch)
    params = write_params(tmp_path / "ideal.params", IDEAL)
    result, data = run(faulty, params, "+samples=64", "+cycles=7")
    assert result.returncode == 0, result.stdout
    assert twice_error(data) > 0.1


def test_missing_parameter_file_stops(binary, tmp_path):
    result, _ = run(binary, tmp_path / "absent.params")
    assert result.returncode != 0
    assert "cannot open parameter file" in result.stdout


def test_truncated_parameter_file_stops(binary, tmp_path):
    result, _ = run(binary, write_params(tmp_path / "cut.params", IDEAL, cut=10))
    assert result.returncode != 0
    assert "truncated" in result.stdout


def test_missing_and_unknown_parameters_stop(binary, tmp_path):
    values = dict(IDEAL)
    del values["tau_s"]
    result, _ = run(binary, write_params(tmp_path / "short.params", values))
    assert result.returncode != 0
    assert "parameter tau_s is missing" in result.stdout

    result, _ = run(binary, write_params(tmp_path / "extra.params", dict(IDEAL, tau_ns=1.0)))
    assert result.returncode != 0
    assert "unknown parameter 'tau_ns'" in result.stdout
