"""Clock edge times"""

import numpy as np

from meas.waveform import MeasError

# A real clock swings the full supply, 1.71 V at the least; anything under this is not a clock.
MIN_SWING_V = 0.5


def threshold(clock):
    low, high = float(np.min(clock)), float(np.max(clock))
    return 0.5 * (low + high), high - low


def crossings(time, clock, direction, name="clock"):
    level, swing = threshold(clock)
    if swing < MIN_SWING_V:
        raise MeasError(f"{name} swings only {swing:.3f} V, not a clock")

    # Find samples either side of the midpoint
    above = clock >= level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")

    # Interpolate the crossing time
    t0, t1 = time[index], time[index + 1]
    y0, y1 = clock[index], clock[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def high_phases(time, clock, name="clock"):
    rises = crossings(time, clock, "rise", name)
    falls = crossings(time, clock, "fall", name)

    # Pair each rise with the next fall; a phase still open at the end is dropped
    following = np.searchsorted(falls, rises, side="right")
    closed = following < len(falls)
    return np.column_stack((rises[closed], falls[following[closed]]))
