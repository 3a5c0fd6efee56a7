"""Model parameters and model figures"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

# Put the project root on the path, since the model bench runs this file as a script
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas.edges import high_phases  # noqa: E402
from meas.modes import measure_sine  # noqa: E402
from meas.sampling import READ_BEFORE_S, stage_pairs, value_at  # noqa: E402
from meas.spectrum import tone_figures  # noqa: E402
from meas.waveform import MeasError, read_wrdata  # noqa: E402

BOLTZMANN = 1.380649e-23
VCM_V = 0.9
SAMPLE_RATE_HZ = 10e6
SOURCE_OHM = 100.0

# amplify time: p2 rises 52 ns into the period and the output is read at 97.5 ns
AMPLIFY_S = 45.5e-9

RON_ORDER = 4
RON_RANGE_V = (0.65, 1.15)
INPUT_RANGE_V = (0.7, 1.1)
GAIN_ORDER = 4
FULL_SCALE_V = 0.8
LONG_PHASE_S = 500e-9
TERMS = ("tracking", "bow", "gain", "noise")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def log_figures(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError:
        raise MeasError(f"{path}: cannot read the simulation log") from None
    found = {}
    for name, value in re.findall(rf"^(\w+) = ({NUMBER})\s*$", text, flags=re.M):
        found[name] = float(value)
    return found, text


def need(figures, path, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasError(f"{path}: no {', '.join(missing)} in the simulation log")
    values = [figures[name] for name in names]
    if not all(math.isfinite(value) for value in values):
        raise MeasError(f"{path}: {', '.join(names)} not finite")
    return values


def polynomial(x, y, order):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) <= order:
        raise MeasError(f"{len(x)} points cannot fit order {order}")
    return np.polynomial.polynomial.polyfit(x, y, order)


# sampling network: gate on-resistance about vcm, top-plate gate, capacitors
def sampling_parameters(folder):
    wave = read_wrdata(Path(folder) / "sampling.txt", scale="v-sweep")
    wave.require("v-sweep", "ron", "ron_top")
    volts, ron = wave["v-sweep"], wave["ron"]
    inside = (volts >= RON_RANGE_V[0] - 1e-9) & (volts <= RON_RANGE_V[1] + 1e-9)
    if inside.sum() <= RON_ORDER or volts.min() > INPUT_RANGE_V[0] or volts.max() < INPUT_RANGE_V[1]:
        raise MeasError("sampling.txt does not cover the input range")
    ron_fit = polynomial(volts[inside] - VCM_V, ron[inside], RON_ORDER)
    span = (volts >= INPUT_RANGE_V[0] - 1e-9) & (volts <= INPUT_RANGE_V[1] + 1e-9)
    top = float(np.interp(VCM_V, volts, wave["ron_top"]))

    log = Path(folder) / "sampling.log"
    figures, text = log_figures(log)
    cs, cf = need(figures, log, "cs_f", "cf_f")
    if cs <= 0 or cf <= 0:
        raise MeasError(f"{log}: capacitors must be positive")

    # lag of the input node and of the Cs plate behind the source, one line a level
    rows = re.findall(rf"^level ({NUMBER}) lag_node ({NUMBER}) lag_cs ({NUMBER}) lag_cf ({NUMBER})\s*$",
                      text, flags=re.M)
    if len(rows) <= RON_ORDER:
        raise MeasError(f"{log}: {len(rows)} lag levels, need more than {RON_ORDER}")
    levels, lag_node, lag_cs, _ = np.array(rows, dtype=float).T
    if levels.min() > INPUT_RANGE_V[0] or levels.max() < INPUT_RANGE_V[1]:
        raise MeasError(f"{log}: lag levels do not cover the input range")

    # The gates' own capacitance at the input node is what the source charges beyond Cs and Cf.
    gate = lag_node / SOURCE_OHM - (cs + cf)
    gate_fit = polynomial(levels - VCM_V, gate, RON_ORDER)

    # The top plate reaches vcm through one gate and the other side through the shorting
    # gate, whose midpoint is a differential ground, so the differential half sees R/3.
    return {
        "ron": ron_fit,
        "cg": gate_fit,
        "ron_vcm_ohm": float(np.interp(VCM_V, volts, ron)),
        "ron_change_ohm": float(np.ptp(ron[span])),
        "cg_change_pf": float(np.ptp(gate[(levels >= INPUT_RANGE_V[0] - 1e-9)
                                          & (levels <= INPUT_RANGE_V[1] + 1e-9)])) * 1e12,
        "r_top_ohm": top / 3.0,
        "r_top_gate_ohm": top,
        "cs_f": cs,
        "cf_f": cf,
        "lag_levels": levels,
        "lag_cs": lag_cs,
    }


# tracking distortion of one side's lag on the 4096-sample sine, as h3 in dBc
def tracking_h3(lag, samples=4096, cycles=449, amplitude=0.2):
    phase = 2.0 * np.pi * cycles * np.arange(samples) / samples
    omega = 2.0 * np.pi * cycles / samples * SAMPLE_RATE_HZ
    values = VCM_V + amplitude * np.sin(phase)
    slopes = amplitude * omega * np.cos(phase)
    sampled_p = values - lag(values) * slopes
    sampled_n = (2 * VCM_V - values) + lag(2 * VCM_V - values) * slopes
    return tone_figures(sampled_p - sampled_n, cycles)["h3_db"]


# the model's lag term against the whole network's lag, both on the Cs plate
def lag_comparison(sampling):
    cs, cf = sampling["cs_f"], sampling["cf_f"]

    def term(v):
        x = v - VCM_V
        gate = np.polynomial.polynomial.polyval(x, sampling["cg"])
        return (SOURCE_OHM * (cs + cf + gate)
                + np.polynomial.polynomial.polyval(x, sampling["ron"]) * (cs + gate / 4.0)
                + sampling["r_top_gate_ohm"] * (cs + cf))

    def network(v):
        return np.interp(v, sampling["lag_levels"], sampling["lag_cs"])

    return {
        "tracking_h3_term_db": tracking_h3(term),
        "tracking_h3_network_db": tracking_h3(network),
    }


# open-loop gain against the differential output
def gain_parameters(folder):
    path = Path(folder) / "gain.log"
    _, text = log_figures(path)
    points = re.findall(rf"^vod ({NUMBER}) gain_db ({NUMBER})\s*$", text, flags=re.M)
    if len(points) < GAIN_ORDER + 2:
        raise MeasError(f"{path}: {len(points)} gain points, need {GAIN_ORDER + 2}")
    vod = np.array([float(v) for v, _ in points])
    gain_db = np.array([float(g) for _, g in points])
    if vod.min() > -FULL_SCALE_V + 1e-6 or vod.max() < FULL_SCALE_V - 1e-6:
        raise MeasError(f"{path}: gain points do not span +-{FULL_SCALE_V} V")
    inverse = 10.0 ** (-gain_db / 20.0)
    return {"inv_gain": polynomial(vod, inverse, GAIN_ORDER), "min_gain_db": float(gain_db.min())}


def closed_loop_parameters(folder):
    path = Path(folder) / "closed_loop.log"
    bandwidth, beta = need(log_figures(path)[0], path, "bandwidth_hz", "beta")
    if bandwidth <= 0 or not 0 < beta < 1:
        raise MeasError(f"{path}: bandwidth {bandwidth:g} Hz or beta {beta:g} out of range")
    return {"beta": beta, "bandwidth_hz": bandwidth, "tau_s": 1.0 / (2.0 * math.pi * bandwidth)}


# slew rate of the two stretched amplify phases, 30% to 70% of each step
def slew_rate(wave, min_phase=LONG_PHASE_S, read_before=READ_BEFORE_S):
    wave.require("time", "vd", "p2")
    time, vd = wave.time, wave["vd"]
    phases = high_phases(time, wave["p2"], "p2")
    stretched = phases[phases[:, 1] - phases[:, 0] > min_phase]
    if len(stretched) != 2:
        raise MeasError(f"{len(stretched)} stretched p2 phases, expected 2")
    rates = []
    for rise, fall in stretched:
        start = float(value_at(time, vd, [rise])[0])
        final = float(value_at(time, vd, [fall - read_before])[0])
        step = final - start
        if abs(step) < 0.1:
            raise MeasError(f"the phase at {rise * 1e9:.1f} ns steps only {step:.3f} V")
        inside = (time >= rise) & (time <= fall)
        progress = (vd[inside] - start) / step
        times = time[inside]
        crossed = [times[np.argmax(progress >= level)] for level in (0.3, 0.7)]
        if not (progress >= 0.7).any() or crossed[1] <= crossed[0]:
            raise MeasError(f"the phase at {rise * 1e9:.1f} ns never reaches 70% of its step")
        rates.append(0.4 * abs(step) / (crossed[1] - crossed[0]))
    return min(rates), rates


def noise_parameters(folder, cs, cf, temp_k):
    path = Path(folder) / "noise.log"
    (amp_uv2,) = need(log_figures(path)[0], path, "amp_noise_uv2")
    if amp_uv2 < 0:
        raise MeasError(f"{path}: negative noise")
    return {"amp_noise_v2": amp_uv2 * 1e-12, "ktc_v2": 2.0 * BOLTZMANN * temp_k * (cs + cf) / cf ** 2}


# static error of the clocked staircase, every read after the warm-up
# Both reads of each level are fitted, because near the numerical floor a fit to half of them
# follows their scatter. Each level is reached by the same step, so the memory that the first
# read carries is a constant, which the offset takes. The fit keeps the offset and the odd part
# only. The staircase climbs one way, so its even part is history, which the sine (visiting each
# level from both sides) does not show.
def static_error(folder, cs, cf, beta, inv_gain, order, skip=3):
    wave = read_wrdata(Path(folder) / "stage.txt")
    pairs = stage_pairs(wave)
    vin, vd = pairs["vin"][skip:], pairs["vd"][skip:]
    powers = [0] + list(range(1, order + 1, 2))
    if len(np.unique(np.round(vin, 6))) < len(powers):
        raise MeasError(f"stage.txt: too few held levels to fit order {order}")
    ideal = (1.0 + cs / cf) * vin
    gain_part = -ideal / beta * np.polynomial.polynomial.polyval(ideal, inv_gain)
    columns = np.column_stack([ideal ** power for power in powers])
    fit, *_ = np.linalg.lstsq(columns, vd - ideal - gain_part, rcond=None)
    err = np.zeros(5)
    for power, value in zip(powers[1:], fit[1:]):
        err[power - 1] = value
    grid = np.linspace(-FULL_SCALE_V, FULL_SCALE_V, 161)
    bow = np.polynomial.polynomial.polyval(grid, np.concatenate(([0.0], err)))
    return {
        "vos_v": fit[0] / (1.0 + cs / cf),
        "err": err,
        "bow_uv": float(np.max(np.abs(bow))) * 1e6,
        "levels": len(np.unique(np.round(vin, 6))),
    }


def parameters(folder, temp_c, order=3, without=()):
    sampling = sampling_parameters(folder)
    cs, cf = sampling["cs_f"], sampling["cf_f"]
    gain = gain_parameters(folder)
    loop = closed_loop_parameters(folder)
    slew, rates = slew_rate(read_wrdata(Path(folder) / "step.txt"))
    temp_k = temp_c + 273.15
    noise = noise_parameters(folder, cs, cf, temp_k)
    static = static_error(folder, cs, cf, loop["beta"], gain["inv_gain"], order)

    ron = list(sampling["ron"])
    gate = list(sampling["cg"])
    rs, r_top = SOURCE_OHM, sampling["r_top_ohm"]
    err = list(static["err"])
    inv_gain = list(gain["inv_gain"])
    amp_noise = noise["amp_noise_v2"]

    # Terms switched off for a recorded comparison
    if "tracking" in without:
        ron, gate, rs, r_top = [0.0] * len(ron), [0.0] * len(gate), 0.0, 0.0
    if "bow" in without:
        err = [0.0] * 5
    if "gain" in without:
        inv_gain = [0.0] * len(inv_gain)
    if "noise" in without:
        amp_noise = 0.0

    values = {"temp_k": temp_k, "cs_f": cs, "cf_f": cf, "rs_ohm": rs, "r_top_ohm": r_top,
              "vcm_v": VCM_V}
    values.update({f"ron_{i}": value for i, value in enumerate(ron)})
    values.update({f"cg_{i}": value for i, value in enumerate(gate)})
    values.update({f"err_{i + 1}": value for i, value in enumerate(err)})
    values["vos_v"] = static["vos_v"]
    values.update({f"inv_gain_{i}": value for i, value in enumerate(inv_gain)})
    values.update({"beta": loop["beta"], "tau_s": loop["tau_s"], "slew_v_per_s": slew,
                   "t_amp_s": AMPLIFY_S, "amp_noise_v2": amp_noise})

    figures = {
        "ron_vcm_ohm": sampling["ron_vcm_ohm"],
        "ron_change_ohm": sampling["ron_change_ohm"],
        "cg_change_pf": sampling["cg_change_pf"],
        "r_top_ohm": sampling["r_top_ohm"],
        "cs_pf": cs * 1e12,
        "cf_pf": cf * 1e12,
        "bow_uv": static["bow_uv"],
        "offset_mv": static["vos_v"] * 1e3,
        "min_gain_db": gain["min_gain_db"],
        "beta": loop["beta"],
        "bandwidth_mhz": loop["bandwidth_hz"] * 1e-6,
        "gbw_mhz": loop["bandwidth_hz"] / loop["beta"] * 1e-6,
        "tau_ns": loop["tau_s"] * 1e9,
        "slew_v_per_us": slew * 1e-6,
        "slew_rise_v_per_us": rates[0] * 1e-6,
        "slew_fall_v_per_us": rates[1] * 1e-6,
        "amp_noise_uv2": noise["amp_noise_v2"] * 1e12,
        "ktc_noise_uv2": noise["ktc_v2"] * 1e12,
    }
    figures.update(lag_comparison(sampling))
    return values, figures


def write_parameters(path, values, without):
    lines = ["# Decabo model parameters, written by meas/model.py from the block simulations"]
    if without:
        lines.append(f"# terms off: {' '.join(without)}")
    lines += [f"{name} {value:.12g}" for name, value in values.items()]
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n", encoding="ascii")


# model output, one sample a line: vin_d vout_d
def read_model_output(path):
    path = Path(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError:
        raise MeasError(f"{path}: no such file") from None
    except ValueError as exc:
        raise MeasError(f"{path}: {exc}") from None
    if data.shape[0] == 0 or data.shape[1] != 2 or not np.isfinite(data).all():
        raise MeasError(f"{path}: expected two finite columns, vin and vout")
    return data[:, 0], data[:, 1]


def spectrum_figures(path, cycles, samples):
    _, vout = read_model_output(path)
    if len(vout) != samples:
        raise MeasError(f"{path}: {len(vout)} samples, expected {samples}")
    return tone_figures(vout, cycles)


def gap_figures(model_path, transistor_folder, cycles=7, samples=64):
    model = spectrum_figures(model_path, cycles, samples)
    transistor = measure_sine(read_wrdata(Path(transistor_folder) / "sine.txt"), 4, samples, cycles)
    figures = {f"stimulus_model_{name}": model[name] for name in ("sfdr_db", "h2_db", "h3_db", "h5_db")}
    figures.update({f"stimulus_transistor_{name}": transistor[name]
                    for name in ("sfdr_db", "h2_db", "h3_db", "h5_db")})
    figures["sfdr_gap_db"] = abs(model["sfdr_db"] - transistor["sfdr_db"])
    return figures


def build_parser():
    parser = argparse.ArgumentParser(prog="model.py", description="Model parameters and figures.")
    commands = parser.add_subparsers(dest="command", required=True)

    params = commands.add_parser("params", help="fit the parameters from the block simulations")
    params.add_argument("--dir", required=True)
    params.add_argument("--temp", type=float, required=True, help="corner temperature in C")
    params.add_argument("--order", type=int, default=3, choices=(1, 3, 5))
    params.add_argument("--without", nargs="*", default=[], choices=TERMS)
    params.add_argument("--out", default="decabo_stage.params")

    spectrum = commands.add_parser("spectrum", help="coherent spectrum of a model run")
    spectrum.add_argument("--file", required=True)
    spectrum.add_argument("--cycles", type=int, required=True)
    spectrum.add_argument("--samples", type=int, required=True)

    gap = commands.add_parser("gap", help="model against transistors on the sine bench stimulus")
    gap.add_argument("--model", required=True)
    gap.add_argument("--dir", required=True)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        if args.command == "params":
            values, figures = parameters(args.dir, args.temp, args.order, args.without)
            write_parameters(Path(args.dir) / args.out, values, args.without)
        elif args.command == "spectrum":
            figures = spectrum_figures(args.file, args.cycles, args.samples)
        else:
            figures = gap_figures(args.model, args.dir)
    except MeasError as exc:
        print(f"model.py {args.command}: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
