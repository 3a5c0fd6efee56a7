"""Figures for each bench"""

import numpy as np

from meas.edges import crossings, high_phases
from meas.fitting import IDEAL_GAIN, stage_figures
from meas.sampling import READ_BEFORE_S, read_samples, stage_pairs, value_at
from meas.settling import settle_time
from meas.spectrum import tone_figures
from meas.waveform import MeasError


def measure_sine(wave, skip=4, samples=64, cycles=7, read_before=READ_BEFORE_S):
    _, values = read_samples(wave, read_before=read_before)

    # Keep the last full record after the start-up reads
    kept = values[skip:]
    if len(kept) < samples:
        raise MeasError(f"{len(values)} reads, need {samples} after skipping {skip}")
    return tone_figures(kept[-samples:], cycles)


def measure_stage(wave, skip=2, min_pairs=8, read_before=READ_BEFORE_S):
    pairs = stage_pairs(wave, read_before=read_before)
    vin, vd = pairs["vin"][skip:], pairs["vd"][skip:]
    if len(vin) < min_pairs:
        raise MeasError(f"{len(vin)} pairs after skipping {skip}, need {min_pairs}")
    return stage_figures(vin, vd)


def measure_step(wave, min_phase=500e-9, tol=0.8e-3, read_before=READ_BEFORE_S):
    wave.require("time", "vd", "p2")
    time, vd = wave.time, wave["vd"]

    # Pick the stretched amplify phases
    phases = high_phases(time, wave["p2"], "p2")
    stretched = phases[phases[:, 1] - phases[:, 0] > min_phase]
    if len(stretched) != 2:
        raise MeasError(
            f"{len(stretched)} p2 phases longer than {min_phase * 1e9:g} ns, expected 2"
        )

    # Settle each phase
    steps = []
    for start, end in stretched:
        final = float(value_at(time, vd, end - read_before))
        steps.append({
            "settle": settle_time(time, vd, start, end, final, tol),
            "edge": float(value_at(time, vd, start)),
            "final": final,
        })

    # Tell the rising step from the falling one
    if steps[0]["final"] * steps[1]["final"] >= 0.0:
        raise MeasError(
            f"final values {steps[0]['final']:+.6f} V and {steps[1]['final']:+.6f} V "
            f"do not have opposite signs"
        )
    up, down = sorted(steps, key=lambda step: step["final"], reverse=True)

    return {
        "settle_ns": max(up["settle"], down["settle"]) * 1e9,
        "settle_up_ns": up["settle"] * 1e9,
        "settle_down_ns": down["settle"] * 1e9,
        "vd_edge_up_v": up["edge"],
        "vd_edge_down_v": down["edge"],
        "final_up_v": up["final"],
        "final_down_v": down["final"],
    }


def measure_startup(wave, ideal=0.8, band=1.6e-3, accuracy=0.01, read_before=READ_BEFORE_S,
                    origin=None):
    instants, values = read_samples(wave, read_before=read_before)

    # Time from the one fall of the origin column, reading only after it
    start = 0.0
    if origin is not None:
        wave.require(origin)
        falls = crossings(wave.time, wave[origin], "fall", origin)
        if len(falls) != 1:
            raise MeasError(f"{origin} falls {len(falls)} times, expected once")
        start = float(falls[0])
        after = instants > start
        instants, values = instants[after], values[after]

    if len(values) < 2:
        raise MeasError(f"{len(values)} reads, need at least 2")
    last = float(values[-1])

    # Report the whole run when the output never reached the ideal value
    if abs(last - ideal) > accuracy * abs(ideal):
        settled_at = wave.end
    else:
        # Find the first read after which every read stays in the band
        outside = np.flatnonzero(np.abs(values - last) > band)
        first = outside[-1] + 1 if outside.size else 0
        settled_at = float(instants[first])

    return {
        "time_us": (settled_at - start) * 1e6,
        "final_v": last,
        "samples": len(values),
    }


def measure_offset(wave, count=3, read_before=READ_BEFORE_S):
    _, values = read_samples(wave, read_before=read_before)
    if len(values) < count:
        raise MeasError(f"{len(values)} reads, need {count}")
    average = float(np.mean(values[-count:]))
    return {
        "vos_mv": average / IDEAL_GAIN * 1e3,
        "vd_mv": average * 1e3,
    }
