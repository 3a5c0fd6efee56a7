"""Finger merge of the core's extraction"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge"
SCRIPT = ROOT / "flow" / "merge_fingers.tcl"


def merge(tmp_path, fingers=None, magic=None):
    out = tmp_path / "merged.spice"
    result = subprocess.run(
        ["tclsh", str(SCRIPT), str(fingers or CASES / "fingers.spice"),
         str(magic or CASES / "magic.spice"), str(out), str(CASES / "schematic.spice")],
        capture_output=True, text=True)
    return result, out


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "fet" in line:
            params = dict(word.split("=") for word in words[6:])
            found[words[5]] = (words[1:5], {k: float(v) for k, v in params.items()})
    return found


def test_fingers_become_one_device_each(tmp_path):
    result, out = merge(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "5 fingers became 2 devices" in result.stdout
    merged = devices(out)
    nets, n = merged["sky130_fd_pr__nfet_01v8"]
    assert nets == ["out", "in", "vss", "vss"]
    assert n["nf"] == 3 and n["w"] == pytest.approx(6)
    # drain side: 0.3 + 0.3 + 0.3; source side: 0.58 + 0.29 + 0.58 plus the dummy's 0.5 + 0.5
    assert n["ad"] == pytest.approx(0.9)
    assert n["as"] == pytest.approx(2.45)
    assert n["ps"] == pytest.approx(4.58 + 2.58 + 4.58 + 6)
    nets, p = merged["sky130_fd_pr__pfet_01v8"]
    assert nets == ["out", "xamp_bias", "vdd", "vdd"]
    assert p["nf"] == 2 and p["ad"] == pytest.approx(0.8) and p["as"] == pytest.approx(1.16)


def test_ports_capacitors_and_no_multiplier(tmp_path):
    result, out = merge(tmp_path)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert ".subckt core vdd vss in out" in text
    assert not re.search(r"\sm\s*=", text)
    assert text.count("cap_mim_m3_1") == 1
    assert len(re.findall(r"^C\d", text, re.M)) == 3
    assert "C2 vdd xamp_bias 1e-16" in text


def test_same_layout_same_netlist(tmp_path):
    first, out = merge(tmp_path)
    text = out.read_text()
    shuffled = tmp_path / "shuffled.spice"
    lines = (CASES / "fingers.spice").read_text().splitlines()
    body = [line for line in lines if line.startswith(("X", "C"))]
    head = [line for line in lines if not line.startswith(("X", "C", ".ends"))]
    shuffled.write_text("\n".join(head + body[::-1] + [".ends"]) + "\n")
    second, out = merge(tmp_path, fingers=shuffled)
    assert first.returncode == 0 and second.returncode == 0, second.stderr
    assert out.read_text() == text


def merge_edited(tmp_path, case, old, new):
    """Merge with one line of a case file edited; the other file is the case's own"""
    edited = tmp_path / case
    edited.write_text((CASES / case).read_text().replace(old, new))
    return merge(tmp_path, **{case.split(".")[0]: edited})[0]


def test_unreadable_line_fails(tmp_path):
    result = merge_edited(tmp_path, "fingers.spice", "X5 vdd a_1_2# out vdd",
                          "R5 vdd a_1_2# 1k\nX5 vdd a_1_2# out vdd")
    assert result.returncode != 0
    assert "cannot read the line 'R5" in result.stderr


def test_capacitance_unlike_magic_fails(tmp_path):
    result = merge_edited(tmp_path, "magic.spice", "C1 out vss 2.25f", "C1 out vss 2.5f")
    assert result.returncode != 0
    assert "wiring capacitance out vss" in result.stderr


def test_device_missing_from_schematic_fails(tmp_path):
    result = merge_edited(tmp_path, "fingers.spice", "X2 out in vss vss", "X2 out in vdd vss")
    assert result.returncode != 0
    assert "devices written, 2 in the schematic" in result.stderr or "no schematic device" in result.stderr
