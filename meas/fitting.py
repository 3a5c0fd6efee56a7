"""Stage gain and error figures"""

import numpy as np

from meas.waveform import MeasError

IDEAL_GAIN = 2.0
FULL_SCALE_V = 1.6


def line_fit(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if np.ptp(x) == 0.0:
        raise MeasError("input does not vary, no gain to fit")
    x_mean, y_mean = x.mean(), y.mean()
    slope = np.sum((x - x_mean) * (y - y_mean)) / np.sum((x - x_mean) ** 2)
    return float(slope), float(y_mean - slope * x_mean)


def stage_figures(vin, vd):
    vin = np.asarray(vin, dtype=float)
    vd = np.asarray(vd, dtype=float)

    # Remove the offset before taking the worst error
    error = vd - IDEAL_GAIN * vin
    offset = float(error.mean())
    worst = float(np.max(np.abs(error - offset)))

    slope, _ = line_fit(vin, vd)
    return {
        "max_err_pct": 100.0 * worst / FULL_SCALE_V,
        "gain_fit": slope,
        "offset_mv": offset * 1e3,
        "pairs": len(vin),
    }
