"""Figures from a bench waveform"""

import argparse
import math
import os
import sys
from pathlib import Path

# Put the project root on the path, since the sign-off tool runs this file as a script
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import modes  # noqa: E402
from meas.sampling import READ_BEFORE_S  # noqa: E402
from meas.waveform import MeasError, load  # noqa: E402

DIGITS = {"_db": 3, "_ns": 3, "_us": 4, "_mv": 4, "_pct": 5, "_v": 6}


class Parser(argparse.ArgumentParser):
    def error(self, message):
        # Keep usage errors on one line like every other failure
        self.exit(2, f"{self.prog}: {message}\n")


def _checked(kind, test, wording):
    def convert(text):
        try:
            value = kind(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
        if not test(value):
            raise argparse.ArgumentTypeError(f"'{text}' must be {wording}")
        return value
    return convert


count = _checked(int, lambda value: value >= 0, "zero or more")
positive_count = _checked(int, lambda value: value > 0, "positive")
finite = _checked(float, math.isfinite, "finite")
positive = _checked(float, lambda value: math.isfinite(value) and value > 0, "positive")
nonnegative = _checked(float, lambda value: math.isfinite(value) and value >= 0, "zero or more")


def build_parser():
    common = Parser(add_help=False)
    common.add_argument("--dir", help="input folder (default: $SIGNOFF_DIR)")
    common.add_argument("--read-before", type=nonnegative, default=READ_BEFORE_S,
                        help="read vd this long before each p2 fall, in s")

    parser = Parser(prog="post.py", description="Print figures from an ngspice wrdata file.")
    benches = parser.add_subparsers(dest="mode", required=True, metavar="MODE")

    sine = benches.add_parser("sine", parents=[common], help="coherent spectrum")
    sine.add_argument("--skip", type=count, default=4)
    sine.add_argument("--samples", type=_checked(int, lambda value: value >= 8, "8 or more"),
                      default=64)
    sine.add_argument("--cycles", type=positive_count, default=7)

    stage = benches.add_parser("stage", parents=[common], help="gain error against vin")
    stage.add_argument("--skip", type=count, default=2)
    stage.add_argument("--min-pairs", type=_checked(int, lambda value: value >= 2, "2 or more"),
                       default=8)

    step = benches.add_parser("step", parents=[common], help="settling of two long phases")
    step.add_argument("--min-phase", type=positive, default=500e-9)
    step.add_argument("--tol", type=positive, default=0.8e-3)

    startup = benches.add_parser("startup", parents=[common], help="time to a steady output")
    startup.add_argument("--ideal", type=finite, default=0.8)
    startup.add_argument("--band", type=positive, default=1.6e-3)
    startup.add_argument("--accuracy", type=nonnegative, default=0.01)
    startup.add_argument("--origin", metavar="COLUMN",
                         help="measure from the one fall of this column, not from t = 0")

    offset = benches.add_parser("offset", parents=[common], help="input-referred offset")
    offset.add_argument("--count", type=positive_count, default=3)

    return parser


def measure(wave, args):
    if args.mode == "sine":
        return modes.measure_sine(wave, args.skip, args.samples, args.cycles, args.read_before)
    if args.mode == "stage":
        return modes.measure_stage(wave, args.skip, args.min_pairs, args.read_before)
    if args.mode == "step":
        return modes.measure_step(wave, args.min_phase, args.tol, args.read_before)
    if args.mode == "startup":
        return modes.measure_startup(wave, args.ideal, args.band, args.accuracy, args.read_before,
                                     args.origin)
    return modes.measure_offset(wave, args.count, args.read_before)


def format_value(name, value):
    if isinstance(value, int):
        return str(value)
    digits = next((n for suffix, n in DIGITS.items() if name.endswith(suffix)), 6)
    text = f"{value:.{digits}f}"

    # Drop the sign of a value that rounds to zero
    return text[1:] if text.startswith("-") and not text.strip("-0.") else text


def main(argv=None):
    args = build_parser().parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"post.py {args.mode}: no input folder, set SIGNOFF_DIR or pass --dir",
              file=sys.stderr)
        return 1

    # Compute every figure before printing any
    try:
        figures = measure(load(folder, args.mode), args)
    except MeasError as exc:
        print(f"post.py {args.mode}: {exc}", file=sys.stderr)
        return 1

    print("\n".join(f"{name} = {format_value(name, value)}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
