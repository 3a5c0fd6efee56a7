"""Settling time"""

import numpy as np


def settle_time(time, values, start, end, final, tol):
    # Bound the window by interpolated points at both ends
    inside = (time > start) & (time < end)
    instants = np.concatenate(([start], time[inside], [end]))
    deviation = np.interp(instants, time, values) - final

    # Find the last point outside the band; the end point itself lies outside the window
    outside = np.flatnonzero(np.abs(deviation[:-1]) > tol)
    if not outside.size:
        return 0.0
    last = outside[-1]
    before, after = deviation[last], deviation[last + 1]
    if abs(after) > tol:
        return float(end - start)

    # Interpolate the exit through the band edge
    edge = np.sign(before) * tol
    fraction = (before - edge) / (before - after)
    exit_time = instants[last] + fraction * (instants[last + 1] - instants[last])
    return float(exit_time - start)
