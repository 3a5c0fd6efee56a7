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


def save(figure, name):
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "img", name)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print("writing", path)


def settling(root):
    figure, axes = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        wave = read_wrdata(os.path.join(run_folder(root, "step", corner), "step.txt"))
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
    axes.set_title("1.6 V step, schematic")
    save(figure, "settling.png")


def spectrum(root):
    figure, axes = plt.subplots(figsize=(7, 4))
    wave = read_wrdata(os.path.join(run_folder(root, "sine", "tt"), "sine.txt"))
    _, values = read_samples(wave)
    power = power_spectrum(values[4:][-64:])
    level = 10 * np.log10(power / power.max() + 1e-30)
    bins = np.arange(len(power))
    axes.stem(bins * 10 / 64, level, bottom=-160, basefmt=" ")
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_title("64 samples of a 1.09375 MHz, 1.6 Vpp output at tt, schematic")
    save(figure, "spectrum.png")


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


if __name__ == "__main__":
    root = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/decabo"
    settling(root)
    spectrum(root)
    gain(root)
