# ============================================================================
# edges.py: threshold crossings and lane edge pairing
# ============================================================================

from dataclasses import dataclass

import numpy as np

DIRECTIONS = ("rise", "fall")


class Unmeasured(Exception):
    """A figure that the waveforms cannot give, with the reason."""


def nanoseconds(seconds):
    return f"{seconds * 1e9:.3f} ns"


# ---------------------------------------------------------------- crossings

def crossings(time, signal, level):
    """Return {"rise": times, "fall": times} where signal crosses level."""
    above = signal >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    before = signal[index] - level
    after = signal[index + 1] - level
    at = time[index] + (time[index + 1] - time[index]) * before / (before - after)
    rising = above[index + 1]
    return {"rise": at[rising], "fall": at[~rising]}


# ---------------------------------------------------------------- lane pairing

@dataclass
class Pairs:
    time: np.ndarray     # IP lane edge times
    delay: np.ndarray    # IP minus reference edge time, NaN where unpaired
    stray: np.ndarray    # reference edges that no IP edge claimed
    reach: float


def pair_edges(ip, ref, reach):
    """Pair each IP edge with the one reference edge closer than reach.

    An IP edge with no candidate or several, or sharing its candidate with
    another IP edge, stays unpaired, so a lost or extra edge is never
    matched to a neighbour one cycle away.
    """
    if not len(ref):
        return Pairs(ip, np.full(len(ip), np.nan), ref, reach)

    lower = np.searchsorted(ref, ip - reach, side="right")
    upper = np.searchsorted(ref, ip + reach, side="left")
    single = upper - lower == 1
    claims = np.bincount(lower[single], minlength=len(ref))
    single &= claims[np.minimum(lower, len(ref) - 1)] == 1

    delay = np.full(len(ip), np.nan)
    delay[single] = ip[single] - ref[lower[single]]
    return Pairs(ip, delay, ref[claims == 0], reach)


def latency(ip, ref, period):
    """Typical delay of IP edges after reference edges, modulo the period.

    The phase of each IP edge after the last reference edge is averaged on a
    circle, so a delay near a whole period does not split in two.
    """
    index = np.searchsorted(ref, ip, side="right") - 1
    after = index >= 0
    if not after.any():
        raise Unmeasured("no IP edge follows a reference edge")
    phase = 2 * np.pi * (ip[after] - ref[index[after]]) / period
    angle = np.angle(np.mean(np.exp(1j * phase)))
    return (angle % (2 * np.pi)) / (2 * np.pi) * period


def check_spacing(times, period, what):
    gaps = np.diff(times)
    jumps = np.flatnonzero(np.abs(gaps - period) > period / 4)
    if jumps.size:
        first = jumps[0]
        raise Unmeasured(f"{what} edge spacing jumps to {nanoseconds(gaps[first])} "
                         f"at {nanoseconds(times[first + 1])}")


def window(pairs, start, stop, period, label):
    """Return (time, delay) of the IP edges in [start, stop).

    Every edge in the window, or within reach before it, must be paired and
    the IP edges must keep one period apart, otherwise the window is not
    measured. Nothing after stop is checked, because a bench may change the
    code there and the glitch then belongs to the next window.
    """
    near = (pairs.time >= start - pairs.reach) & (pairs.time < stop)
    lost = np.isnan(pairs.delay) & near
    if lost.any():
        raise Unmeasured(f"{label}: IP edge at {nanoseconds(pairs.time[lost][0])} "
                         f"has no single reference edge")
    stray = pairs.stray[(pairs.stray >= start - pairs.reach) & (pairs.stray < stop)]
    if stray.size:
        raise Unmeasured(f"{label}: reference edge at {nanoseconds(stray[0])} has no IP edge")

    inside = (pairs.time >= start) & (pairs.time < stop)
    if not inside.any():
        raise Unmeasured(f"{label}: no IP edge from {nanoseconds(start)} to {nanoseconds(stop)}")
    check_spacing(pairs.time[inside], period, f"{label}: IP")
    return pairs.time[inside], pairs.delay[inside]


# ---------------------------------------------------------------- tap spacing

def tap_spacing(early, late, start, stop, period):
    """Return the time from each early-tap edge to the next late-tap edge.

    Late-tap edges in [start, stop) are taken. Each pairs with the last
    early-tap edge before it, which must lie less than a period back.
    """
    inside = late[(late >= start) & (late < stop)]
    if not inside.size:
        raise Unmeasured(f"no late-tap edge from {nanoseconds(start)} to {nanoseconds(stop)}")
    check_spacing(inside, period, "late-tap")
    check_spacing(early[(early >= start - period) & (early < stop)], period, "early-tap")

    index = np.searchsorted(early, inside, side="left") - 1
    if index[0] < 0:
        raise Unmeasured(f"late-tap edge at {nanoseconds(inside[0])} has no early-tap edge before it")
    spacing = inside - early[index]
    if np.any(spacing >= period) or len(set(index)) != len(index):
        raise Unmeasured("tap edges do not pair one to one within a period")
    return spacing
