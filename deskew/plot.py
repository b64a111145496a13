# ============================================================================
# plot.py: lock bench waveforms for the datasheet
# ============================================================================

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .edges import DIRECTIONS
from .raw import RawError
from .report import add_word, lane_pairs, load


def options(argv):
    result = argparse.ArgumentParser(prog="python3 -m deskew.plot",
                                     description="Plot VCTRL and the relative delay of a lock bench run.")
    result.add_argument("raw", help="lock.raw of the lock bench")
    result.add_argument("-o", "--output", required=True, help="PNG file to write")
    result.add_argument("--period-ns", type=float, default=5)
    result.add_argument("--locked-ns", type=float, nargs=2, default=[360, 440])
    result.add_argument("--run", default="signoff sim, schematic netlists",
                        help="the run and netlist named in the title")
    add_word(result)
    return result.parse_args(argv)


def main(argv=None):
    arguments = options(argv)
    try:
        time, vectors, threshold = load(arguments.raw, ("dout_ip", "dout_ref", "vctrl", "vdd_ip"), None)
    except RawError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    pairs = lane_pairs(time, vectors, threshold, arguments.period_ns * 1e-9)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.5), dpi=110)

    # loop filter
    upper.plot(time * 1e9, vectors["vctrl"], color="tab:blue", linewidth=0.8)
    upper.set_ylabel("VCTRL on C2 (V)")
    upper.set_title(f"Lock at typical, code 15 against code 0, word {arguments.word}\n{arguments.run}",
                    fontsize=9)
    upper.grid(alpha=0.3)

    # relative delay, each edge direction
    start, stop = (value * 1e-9 for value in arguments.locked_ns)
    for direction, colour in zip(DIRECTIONS, ("tab:red", "tab:green")):
        edges, delay = pairs[direction].time, pairs[direction].delay
        lower.plot(edges * 1e9, delay * 1e12, ".", markersize=2, color=colour, label=f"{direction} edges")
        inside = (edges >= start) & (edges < stop) & np.isfinite(delay)
        if inside.any():
            final = np.mean(delay[inside]) * 1e12
            lower.axhspan(final * 0.98, final * 1.02, color=colour, alpha=0.08)
    lower.axvspan(arguments.locked_ns[0], arguments.locked_ns[1], color="grey", alpha=0.1, label="locked window")
    lower.set_ylim(0, 200)
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("relative delay (ps)")
    lower.legend(loc="lower right", fontsize=8)
    lower.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
