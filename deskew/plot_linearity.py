# ============================================================================
# plot_linearity.py: step and DNL against code for the datasheet
# ============================================================================

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .edges import DIRECTIONS, Unmeasured
from .figures import linearity
from .linearity import code_levels
from .raw import RawError


def options(argv):
    result = argparse.ArgumentParser(prog="python3 -m deskew.plot_linearity",
                                     description="Plot the step and DNL of each code for linearity bench runs.")
    result.add_argument("raws", nargs="+", help="linearity.raw of each sample")
    result.add_argument("-o", "--output", required=True, help="PNG file to write")
    result.add_argument("--start-ns", type=float, default=30)
    result.add_argument("--hold-ns", type=float, default=12)
    result.add_argument("--settle-ns", type=float, default=6)
    result.add_argument("--codes", type=int, default=16)
    result.add_argument("--period-ns", type=float, default=5)
    result.add_argument("--run", default="signoff run, schematic netlists",
                        help="the run and netlist named in the title")
    return result.parse_args(argv)


def main(argv=None):
    arguments = options(argv)
    figure, (steps_axis, dnl_axis) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    codes = np.arange(1, arguments.codes)
    styles = {"rise": "-", "fall": "--"}
    try:
        for index, raw in enumerate(arguments.raws):
            levels = code_levels(raw, arguments.start_ns * 1e-9, arguments.hold_ns * 1e-9,
                                 arguments.settle_ns * 1e-9, arguments.codes, arguments.period_ns * 1e-9)
            for direction in DIRECTIONS:
                values = levels(direction)
                lsb, dnl, _ = linearity(values)
                color = f"C{index % 10}"
                label = f"sample {index + 1}" if direction == "rise" else None
                steps_axis.plot(codes, np.diff(values) * 1e12, styles[direction], color=color, lw=1, label=label)
                dnl_axis.plot(codes, dnl, styles[direction], color=color, lw=1)
    except (RawError, Unmeasured) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    steps_axis.set_ylabel("step (ps)")
    steps_axis.set_title(f"Step and DNL of each code, rising (solid) and falling (dashed) data edges\n{arguments.run}",
                         fontsize=9)
    steps_axis.legend(fontsize=7, ncol=4)
    dnl_axis.set_ylabel("DNL (LSB)")
    dnl_axis.set_xlabel("code")
    dnl_axis.axhline(0.5, color="grey", lw=0.8)
    dnl_axis.axhline(-0.5, color="grey", lw=0.8)
    dnl_axis.set_xticks(codes)
    for axis in (steps_axis, dnl_axis):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=70)
    return 0


if __name__ == "__main__":
    sys.exit(main())
