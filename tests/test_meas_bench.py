"""Synthetic bench records, reader and edge checks"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "meas"

# Put the project root on the path so plain pytest finds the package too
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas.edges import crossings, high_phases  # noqa: E402
from meas.waveform import MeasError, read_wrdata  # noqa: E402

PERIOD = 100e-9
STEP = 0.1e-9
SUPPLY = 1.8
EDGE = 0.2e-9
P1E_HIGH = (0.0, 49e-9)
P2_HIGH = (52e-9, 98e-9)
READ_BEFORE = 0.5e-9

# Midpoint crossings of the synthetic clocks within a period
P1E_FALL = 49.1e-9
P2_RISE = 52.1e-9
P2_FALL = 98.1e-9


def grid(periods, step=STEP):
    return np.arange(int(round(periods * PERIOD / step)) + 1) * step


def clock(time, intervals, supply=SUPPLY):
    corners, levels = [], []
    for start, stop in intervals:
        corners += [start, start + EDGE, stop, stop + EDGE]
        levels += [0.0, supply, supply, 0.0]
    return np.interp(time, corners, levels, left=0.0, right=0.0)


def periodic(periods, window):
    return [(k * PERIOD + window[0], k * PERIOD + window[1]) for k in range(periods)]


def p2_reads(periods):
    return np.arange(periods) * PERIOD + P2_FALL - READ_BEFORE


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<20s}" for name in names).rstrip() + "\n")
        np.savetxt(handle, data, fmt="% .12e", delimiter="  ")
    return path


def run_cli(mode, folder, *options, env_dir=True):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "meas/post.py", mode, *options],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=120,
    )


def figures_of(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def assert_fails(result, fragment=""):
    assert result.returncode != 0
    assert result.stdout == ""
    message = result.stderr.strip()
    assert message and "\n" not in message
    assert fragment in message
    return message


def simple_record(tmp_path, periods=3, name="wave.txt"):
    time = grid(periods)
    return write_wrdata(tmp_path / name, {
        "time": time,
        "vd": 0.1 * np.sin(2e7 * time),
        "p2": clock(time, periodic(periods, P2_HIGH)),
    })


# Reader

def test_reader_takes_ngspice_layout():
    wave = read_wrdata(CASES / "ngspice_layout.txt")
    assert wave.names == ["time", "vd", "p2"]
    assert len(wave) == 4
    assert wave["vd"][1] == pytest.approx(6.283122471821e-05, rel=1e-12)
    assert wave["p2"][3] == 1.8
    assert wave.end == pytest.approx(3e-11)


def test_reader_finds_columns_by_name(tmp_path):
    time = grid(2)
    columns = {"p2": np.full_like(time, 1.8), "vd": time * 1e6, "time": time}
    write_wrdata(tmp_path / "a.txt", columns)
    wave = read_wrdata(tmp_path / "a.txt")
    assert wave["vd"] == pytest.approx(wave.time * 1e6, rel=1e-12, abs=1e-20)
    assert np.all(wave["p2"] == 1.8)


def test_reader_rejects_missing_column(tmp_path):
    wave = read_wrdata(simple_record(tmp_path))
    with pytest.raises(MeasError, match="no column vin"):
        wave.require("time", "vin")


@pytest.mark.parametrize("damage, fragment", [
    (lambda lines: lines.__setitem__(5, lines[5].replace("e-", "x-", 1)), "line 6"),
    (lambda lines: lines.__setitem__(7, lines[7] + "  1.0"), "line 8 has 4 fields"),
    (lambda lines: lines.__setitem__(7, lines[7].rsplit(None, 1)[0]), "line 8 has 2 fields"),
    (lambda lines: lines.__setitem__(9, lines[9].replace(lines[9].split()[1], "nan")), "line 10"),
    (lambda lines: lines.__setitem__(4, lines[3]), "line 5: time does not increase"),
    (lambda lines: lines.__setitem__(-1, lines[-1][:30]), "has 2 fields"),
    (lambda lines: lines.pop(0), "not a header"),
    (lambda lines: lines.__setitem__(0, " time vd vd"), "repeated"),
    (lambda lines: lines.__setitem__(0, " t vd p2"), "no 'time' column"),
    (lambda lines: lines.insert(6, ""), "line 7 is blank"),
    (lambda lines: lines.__delitem__(slice(2, None)), "fewer than two data rows"),
])
def test_reader_rejects_garbled_file(tmp_path, damage, fragment):
    path = simple_record(tmp_path)
    lines = path.read_text().splitlines()
    damage(lines)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError, match=fragment):
        read_wrdata(path)


def test_reader_rejects_missing_and_empty_file(tmp_path):
    with pytest.raises(MeasError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(MeasError, match="empty file"):
        read_wrdata(tmp_path / "empty.txt")


# Clock edges

@pytest.mark.parametrize("supply", [1.71, 1.8, 1.89])
def test_edges_at_midpoint(supply):
    time = grid(4)
    p1e = clock(time, periodic(4, P1E_HIGH), supply)
    p2 = clock(time, periodic(4, P2_HIGH), supply)
    offsets = np.arange(4) * PERIOD
    assert crossings(time, p1e, "fall") == pytest.approx(offsets + P1E_FALL, abs=1e-15)
    assert crossings(time, p2, "rise") == pytest.approx(offsets + P2_RISE, abs=1e-15)
    assert crossings(time, p2, "fall") == pytest.approx(offsets + P2_FALL, abs=1e-15)


def test_edge_interpolates_between_samples():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    level = np.array([0.0, 0.0, 1.8, 1.8])
    assert crossings(time, level, "rise")[0] == pytest.approx(1.5e-9, abs=1e-18)
    level = np.array([0.0, 0.45, 1.8, 1.8])
    assert crossings(time, level, "rise")[0] == pytest.approx(1e-9 + 1e-9 / 3, abs=1e-18)


def test_high_phases_skip_open_ends():
    time = grid(3)
    p2 = clock(time, [(-1e-9, 20e-9), (52e-9, 98e-9), (152e-9, 400e-9)])
    phases = high_phases(time, p2)
    assert phases == pytest.approx(np.array([[P2_RISE, P2_FALL]]), abs=1e-15)


def test_flat_clock_is_refused():
    time = grid(1)
    with pytest.raises(MeasError, match="not a clock"):
        crossings(time, np.full_like(time, 1.8), "fall", "p2")


# Command line

def test_cli_needs_a_folder(tmp_path):
    assert_fails(run_cli("offset", tmp_path, env_dir=False), "SIGNOFF_DIR")


def test_cli_dir_wins_over_environment(tmp_path):
    good, other = tmp_path / "good", tmp_path / "other"
    good.mkdir()
    other.mkdir()
    time = grid(5)
    write_wrdata(good / "offset.txt", {
        "time": time,
        "vd": np.full_like(time, 4e-3),
        "p2": clock(time, periodic(5, P2_HIGH)),
    })
    assert_fails(run_cli("offset", other), "no such file")
    figures = figures_of(run_cli("offset", other, "--dir", str(good)))
    assert figures["vd_mv"] == pytest.approx(4.0)


def test_cli_refuses_bad_option(tmp_path):
    assert_fails(run_cli("sine", tmp_path, "--samples", "many"), "--samples")
    assert_fails(run_cli("sine", tmp_path, "--skip", "-1"), "--skip")
    assert_fails(run_cli("noise", tmp_path), "MODE")
