"""Datasheet plots"""

import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from meas.edges import high_phases
from meas.sampling import read_samples, value_at
from meas.spectrum import power_spectrum
from meas.waveform import read_wrdata

CORNERS = ["tt", "ss_cold", "ff_hot"]


def run_folder(root, bench, corner):
    folder = os.path.join(root, "spec", bench, corner)
    if not os.path.isdir(folder):
        sys.exit(f"plots: no run of {bench} at {corner} in {root}")
    return folder


def netlist(folder):
    cells = open(os.path.join(folder, "cells.spice")).read()
    return "extracted core" if "* core, extracted" in cells else "schematic"


def save(figure, name):
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "img", name)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print("writing", path)


def settling(root):
    figure, axes = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        folder = run_folder(root, "step", corner)
        wave = read_wrdata(os.path.join(folder, "step.txt"))
        time, vd = wave.time, wave["vd"]

        # error against the final value through each stretched phase
        for start, end in high_phases(time, wave["p2"], "p2"):
            if end - start < 500e-9:
                continue
            final = float(value_at(time, vd, end - 0.5e-9))
            keep = (time >= start) & (time <= start + 45e-9)
            label = f"{corner}, {'up' if final > 0 else 'down'}"
            axes.semilogy((time[keep] - start) * 1e9, np.abs(vd[keep] - final) + 1e-7, label=label)
    axes.axhline(0.8e-3, color="k", linestyle="--", linewidth=1)
    axes.axvline(40, color="k", linestyle=":", linewidth=1)
    axes.set_xlabel("time from the P2 edge (ns)")
    axes.set_ylabel("|error| of the differential output (V)")
    axes.set_ylim(1e-5, 3)
    axes.legend(fontsize=8, ncol=2)
    axes.set_title(f"1.6 V step, {netlist(folder)}")
    save(figure, "settling.png")


def spectrum(root):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    folder = run_folder(root, "model", "tt")
    wave = read_wrdata(os.path.join(folder, "sine.txt"))
    _, values = read_samples(wave)
    model = np.loadtxt(os.path.join(folder, "model_stimulus.txt"), ndmin=2)[:, 1]
    for axes, samples, title in ((left, values[4:][-64:], f"transistors, {netlist(folder)}"),
                                 (right, model, "model, noise off")):
        power = power_spectrum(samples)
        level = 10 * np.log10(power / power.max() + 1e-30)
        axes.stem(np.arange(len(power)) * 10 / 64, level, bottom=-160, basefmt=" ")
        axes.set_ylim(-160, 5)
        axes.set_xlabel("frequency (MHz)")
        axes.set_title(title, fontsize=10)
    left.set_ylabel("dBc")
    figure.suptitle("64 samples of a 1.09375 MHz, 1.6 Vpp output at tt", fontsize=11)
    save(figure, "spectrum.png")


def model_spectrum(root):
    figure, axes = plt.subplots(figsize=(7, 3.6))
    folder = run_folder(root, "model", "ss_cold")
    samples = np.loadtxt(os.path.join(folder, "model_sine.txt"), ndmin=2)[:, 1]
    power = power_spectrum(samples)
    level = 10 * np.log10(power / power.max() + 1e-30)
    axes.plot(np.arange(len(power)) * 10 / len(samples), level, linewidth=0.6)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_title("Model at ss_cold, 4096 samples of a 1.0962 MHz, 1.6 Vpp output, noise on",
                   fontsize=10)
    save(figure, "model_spectrum.png")


def loops(root):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    folder = run_folder(root, "loops", "tt")
    for name in ("main", "boost_n", "boost_p", "cmfb", "boost_n_cm", "boost_p_cm"):
        wave = read_wrdata(os.path.join(folder, f"loop_{name}.txt"), scale="frequency")
        magnitude.semilogx(wave["frequency"], wave["loop_db"], label=name)
        phase.semilogx(wave["frequency"], wave["loop_deg"], label=name)
    magnitude.axhline(0, color="k", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-40, 120)
    magnitude.legend(fontsize=8, ncol=3)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("Loop gains at tt, schematic with extracted wire loads", fontsize=10)
    save(figure, "loops.png")


def gain(root):
    figure, axes = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        log = open(os.path.join(run_folder(root, "gain", corner), "run.log")).read()
        points = [(float(a), float(b)) for a, b in re.findall(r"^vod (\S+) gain_db (\S+)$", log, re.M)]
        if len(points) != 17:
            sys.exit(f"plots: {len(points)} gain points at {corner}, expected 17")
        vod, db = zip(*points)
        axes.plot(vod, db, marker="o", label=corner)
    axes.axhline(80, color="k", linestyle="--", linewidth=1)
    axes.set_xlabel("differential output (V)")
    axes.set_ylabel("open-loop gain (dB)")
    axes.legend()
    axes.set_title("Boosted amplifier DC gain, schematic")
    save(figure, "gain.png")


def sfdr_sweep(path):
    if not os.path.isfile(path):
        sys.exit(f"plots: no sweep table {path}; run make sfdr-sweep")
    rows = np.genfromtxt(path, delimiter=",", names=True, dtype=None, encoding="utf-8")
    figure, axes = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        mine = rows[rows["corner"] == corner]
        if len(mine) == 0:
            sys.exit(f"plots: no sweep rows at {corner} in {path}")
        axes.plot(mine["fin_mhz"], mine["sfdr_db"], marker="o", label=corner)
    axes.axhline(72, color="k", linestyle="--", linewidth=1)
    axes.axhline(66, color="k", linestyle=":", linewidth=1)
    axes.set_xlabel("input frequency (MHz), 10 MS/s")
    axes.set_ylabel("SFDR (dB), 1.6 Vpp out")
    axes.legend()
    axes.set_title("SFDR against input frequency, extracted core")
    save(figure, "sfdr_sweep.png")


if __name__ == "__main__":
    root = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/decabo"
    if len(sys.argv) > 2:
        sfdr_sweep(sys.argv[2])
    settling(root)
    spectrum(root)
    model_spectrum(root)
    gain(root)
    loops(root)
