# ============================================================================
# figures.py: bench figures from edge times and waveforms
# ============================================================================

import numpy as np

from .edges import Unmeasured, nanoseconds

LOCK_BAND     = 0.02      # share of the final delay


# ---------------------------------------------------------------- worst of two directions
# Each pick depends only on the values, never on their order.

def farthest(values, target):
    """Value farthest from target, the larger one on a tie."""
    return max(values, key=lambda value: (round(abs(value - target), 9), value))


def largest(values):
    return max(values)


# ---------------------------------------------------------------- relative delay

def settle_time(time, delay, final, enable):
    """Time from enable after which every sample stays within 2% of final."""
    outside = np.abs(delay - final) > LOCK_BAND * abs(final)
    if outside[-1]:
        raise Unmeasured(f"still outside the {LOCK_BAND:.0%} band at {nanoseconds(time[-1])}")
    late = np.flatnonzero(outside)
    settled = late[-1] + 1 if late.size else 0
    return time[settled] - enable


def supply_shift(delay, locked):
    return np.max(np.abs(delay - locked))


def edge_noise(delay):
    """Edge-to-edge noise: RMS second difference over sqrt(6).

    That is the standard deviation of a white noise added to each edge, and a
    steady drift of a loop still settling adds nothing to it.
    """
    if len(delay) < 3:
        raise Unmeasured(f"{len(delay)} edges give no second difference")
    return np.sqrt(np.mean(np.diff(delay, 2) ** 2) / 6)


# ---------------------------------------------------------------- loop

def tap_ratios(spacing, word, period):
    """Selected-tap delay over the reference period for each tap spacing."""
    return (9 + word / 256) * np.asarray(spacing) / period


def period_ratio(spacing, word, period):
    """Mean selected-tap delay over the reference period, about 2 at a harmonic lock."""
    return np.mean(tap_ratios(spacing, word, period))


def period_two(samples):
    """Amplitude of a period-2 mode in samples taken once a period.

    Each term is the second difference of three samples with alternating sign,
    so a ramp or a slow settling adds nothing and +-A alternation reads A.
    """
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 4:
        raise Unmeasured(f"{len(samples)} samples are too few for a period-2 amplitude")
    second = samples[:-2] - 2 * samples[1:-1] + samples[2:]
    sign = np.where(np.arange(len(second)) % 2, -1.0, 1.0)
    return abs(np.mean(sign * second)) / 4


def window_mean(time, values, start, stop):
    """Time-weighted mean over [start, stop], trapezoidal."""
    if start < time[0] or stop > time[-1]:
        raise Unmeasured(f"waveform does not cover {nanoseconds(start)} to {nanoseconds(stop)}")
    inner = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    times = np.concatenate(([start], time[inner], [stop]))
    samples = np.concatenate(([edges[0]], values[inner], [edges[1]]))
    return np.trapezoid(samples, times) / (stop - start)


def overshoot(time, signal, enable, final, stop, least):
    """Largest excursion beyond final in the direction of travel, in percent.

    The travel runs from the first sample at or after enable, and must be at
    least least in the signal's unit.
    """
    after = (time >= enable) & (time <= stop)
    if not after.any():
        raise Unmeasured(f"no sample from {nanoseconds(enable)} to {nanoseconds(stop)}")
    trace = signal[after]
    travel = final - trace[0]
    if abs(travel) < least:
        raise Unmeasured(f"travel of {abs(travel):.4g} is under {least:g}")
    beyond = np.max((trace - final) * np.sign(travel))
    return max(beyond, 0.0) / abs(travel) * 100


# ---------------------------------------------------------------- linearity

def linearity(levels):
    """Return (lsb, dnl, monotonic) of a code's mean delays in code order."""
    levels = np.asarray(levels, dtype=float)
    steps = np.diff(levels)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb == 0:
        raise Unmeasured("first and last codes give the same delay")
    return lsb, steps / lsb - 1, bool(np.all(steps > 0))
