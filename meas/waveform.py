"""Waveform files from ngspice wrdata"""

from pathlib import Path

import numpy as np


class MeasError(Exception):
    """Input that cannot give trustworthy figures."""


class Waveform:
    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = list(names)
        self.columns = {name: data[:, i] for i, name in enumerate(self.names)}

    def __len__(self):
        return len(self.columns["time"])

    def __getitem__(self, name):
        self.require(name)
        return self.columns[name]

    @property
    def time(self):
        return self.columns["time"]

    @property
    def end(self):
        return float(self.time[-1])

    def require(self, *names):
        missing = [name for name in names if name not in self.columns]
        if missing:
            raise MeasError(
                f"{self.path}: no column {', '.join(missing)} "
                f"(header has {' '.join(self.names)})"
            )


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _locate_bad_row(path, lines, width):
    for number, line in enumerate(lines, start=2):
        fields = line.split()
        if len(fields) != width:
            return f"{path}: line {number} has {len(fields)} fields, header names {width}"
        for field in fields:
            if not _is_number(field):
                return f"{path}: line {number}: '{field}' is not a number"
    return None


def read_wrdata(path, scale="time"):
    path = Path(path)

    # Load text
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasError(f"{path}: not a text file") from None
    except OSError as exc:
        raise MeasError(f"{path}: cannot read ({exc.strerror})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasError(f"{path}: empty file")

    # Check header
    names = lines[0].split()
    if not names or any(_is_number(name) for name in names):
        raise MeasError(f"{path}: first line is not a header of vector names")
    if len(set(names)) != len(names):
        raise MeasError(f"{path}: repeated vector name in header '{' '.join(names)}'")
    if scale not in names:
        raise MeasError(f"{path}: no '{scale}' column in header")

    # Parse rows
    body = lines[1:]
    if len(body) < 2:
        raise MeasError(f"{path}: fewer than two data rows")
    blank = next((i for i, line in enumerate(body) if not line.strip()), None)
    if blank is not None:
        raise MeasError(f"{path}: line {blank + 2} is blank")
    try:
        data = np.loadtxt(body, comments=None, ndmin=2)
    except ValueError as exc:
        message = _locate_bad_row(path, body, len(names))
        raise MeasError(message or f"{path}: {exc}") from None
    if data.shape[1] != len(names):
        raise MeasError(f"{path}: rows have {data.shape[1]} fields, header names {len(names)}")

    # Reject NaN and inf
    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        row = int(np.argmin(finite))
        raise MeasError(f"{path}: line {row + 2}: value is not finite")

    # Check the order of the scale
    steps = np.diff(data[:, names.index(scale)])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasError(f"{path}: line {row + 2}: {scale} does not increase")

    return Waveform(path, names, data)


def load(folder, mode):
    return read_wrdata(Path(folder) / f"{mode}.txt")
