# ============================================================================
# code_change.py: DOUT edges against DIN edges across code changes
# ============================================================================

import sys

import numpy as np

from .edges import Unmeasured, crossings, nanoseconds
from .report import Report, load, parser, run


# ---------------------------------------------------------------- options

def options(argv):
    result = parser("code_change", "Extra or lost DOUT edges and the shortest DOUT pulse "
                                   "while CODE changes with edges in the line.")
    result.add_argument("--quiet-ns", type=float, default=10,
                        help="time that the run must go on after the last DIN edge")
    arguments = result.parse_args(argv)
    if not arguments.quiet_ns > 0:
        result.error("--quiet-ns must be positive")
    return arguments


# ---------------------------------------------------------------- figures

def all_edges(time, signal, threshold):
    found = crossings(time, signal, threshold)
    return np.sort(np.concatenate([found["rise"], found["fall"]]))


def measure(arguments):
    time, vectors, threshold = load(arguments.raw, ("din", "dout"), arguments.vnom)
    din = all_edges(time, vectors["din"], threshold)
    dout = all_edges(time, vectors["dout"], threshold)
    report = Report()

    # Every DIN edge must have had time to leave the lane before the run ends.
    def checked(value):
        if not din.size:
            raise Unmeasured("DIN has no edge")
        if time[-1] - din[-1] < arguments.quiet_ns * 1e-9:
            raise Unmeasured(f"the last DIN edge at {nanoseconds(din[-1])} is under "
                             f"{arguments.quiet_ns:g} ns before the end of the run")
        return value

    report.measure("din_edges", lambda: checked(din.size))
    report.measure("dout_edges", lambda: checked(dout.size))
    report.measure("extra_edges", lambda: checked(dout.size - din.size))

    def shortest_pulse():
        if dout.size < 2:
            raise Unmeasured(f"DOUT has {dout.size} edges, so no pulse")
        return np.min(np.diff(dout)) * 1e12

    report.measure("min_pulse_ps", lambda: checked(shortest_pulse()))
    return report


def main(argv=None):
    arguments = options(argv)
    return run(lambda: measure(arguments))


if __name__ == "__main__":
    sys.exit(main())
