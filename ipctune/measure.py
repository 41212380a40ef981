# =============================================================================
# measure.py  waveform measurements of the characteriser
# =============================================================================

from __future__ import annotations

import numpy as np


class MeasureError(Exception):
    """A crossing, level or window that a waveform does not hold."""


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

def crossing(time, value, level, edge, after=0.0):
    """First time after `after` at which `value` passes `level` on `edge`.

    The time is interpolated linearly between the two samples around it.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge '{edge}'")
    if len(time) < 2 or len(time) != len(value):
        raise MeasureError("waveform has fewer than two samples")

    below = value < level if edge == "rise" else value > level
    start = int(np.searchsorted(time, after, side="left"))
    for index in range(max(start, 1), len(time)):
        if below[index - 1] and not below[index]:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = value[index - 1], value[index]
            if v1 == v0:
                return float(t1)
            return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    raise MeasureError(f"no {edge} through {level:.4g} after {after:.4g} s")


def delay(time, stimulus, response, vdd, in_edge, out_edge, after=0.0, threshold=0.5):
    """Time from the input's to the output's crossing of `threshold` * vdd."""
    level = threshold * vdd
    start = crossing(time, stimulus, level, in_edge, after)
    return crossing(time, response, level, out_edge, after) - start


def transition(time, value, vdd, edge, after=0.0, lower=0.2, upper=0.8):
    """Time between the `lower` and `upper` shares of the swing on `edge`."""
    first, second = (lower, upper) if edge == "rise" else (upper, lower)
    start = crossing(time, value, first * vdd, edge, after)
    return crossing(time, value, second * vdd, edge, start) - start


# -----------------------------------------------------------------------------
# Charge and energy
# -----------------------------------------------------------------------------

def integral(time, value, start, stop):
    """Trapezoidal integral of `value` from `start` to `stop`."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s outside the run "
                           f"{time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return float(np.trapezoid(samples, points))


def level_at(time, value, at):
    time = np.asarray(time, dtype=float)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:.4g} s outside the run")
    return float(np.interp(at, time, np.asarray(value, dtype=float)))


def settled(time, value, target, at, tolerance):
    """Raise unless `value` at time `at` lies within `tolerance` of `target`."""
    final = level_at(time, value, at)
    if abs(final - target) > tolerance:
        raise MeasureError(f"level {final:.4g} at {at:.4g} s, expected {target:.4g}")
    return final
