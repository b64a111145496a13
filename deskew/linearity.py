# ============================================================================
# linearity.py: DNL and monotonicity of the code sweep
# ============================================================================

import sys

import numpy as np

from .edges import DIRECTIONS, window
from .figures import largest, linearity
from .report import Report, lane_pairs, load, parser, run


# ---------------------------------------------------------------- options

def options(argv):
    result = parser("linearity", "DNL, monotonicity and LSB of a code sweep on the IP lane.")
    result.add_argument("--start-ns", type=float, required=True, help="time at which code 0 is applied")
    result.add_argument("--hold-ns", type=float, required=True, help="time each code is held")
    result.add_argument("--settle-ns", type=float, required=True, help="time skipped after each code change")
    result.add_argument("--codes", type=int, default=16)
    result.add_argument("--period-ns", type=float, default=5, help="reference period")
    arguments = result.parse_args(argv)
    if arguments.codes < 2:
        result.error("--codes must be at least 2")
    if not 0 <= arguments.settle_ns < arguments.hold_ns:
        result.error("--settle-ns must lie in [0, hold)")
    if not arguments.period_ns > 0:
        result.error("--period-ns must be positive")
    return arguments


# ---------------------------------------------------------------- figures

def code_levels(raw, start, hold, settle, codes, period, vnom=None):
    """Mean relative delay of each code, {direction: function of code order}.

    Times are in seconds. Each direction's levels are computed when asked
    for, so a lost edge in one direction leaves the other measurable.
    """
    time, vectors, threshold = load(raw, ("dout_ip", "dout_ref"), vnom)
    # The reference may be the lane's own input, several nanoseconds early.
    pairs = lane_pairs(time, vectors, threshold, period, follow=True)

    def levels(direction):
        result = []
        for code in range(codes):
            begin = start + code * hold
            delay = window(pairs[direction], begin + settle, begin + hold, period, f"code {code}")[1]
            result.append(np.mean(delay))
        return np.array(result)

    return levels


def measure(arguments):
    period = arguments.period_ns * 1e-9
    start, hold, settle = (value * 1e-9 for value in
                           (arguments.start_ns, arguments.hold_ns, arguments.settle_ns))
    levels = code_levels(arguments.raw, start, hold, settle, arguments.codes, period, arguments.vnom)

    def sweep(direction):
        return linearity(levels(direction))

    report = Report()
    report.directions("dnl_lsb", lambda direction: np.max(np.abs(sweep(direction)[1])), largest)
    report.directions("monotonic", lambda direction: sweep(direction)[2], min)
    report.directions("step_sigma_ps", lambda direction: step_sigma(*sweep(direction)[:2]), largest)
    for direction in DIRECTIONS:
        report.measure(f"lsb_ps_{direction}", lambda direction=direction: sweep(direction)[0] * 1e12)
    return report


def step_sigma(lsb, dnl):
    """Standard deviation of the code steps, in ps."""
    return np.std(lsb * (1 + dnl), ddof=1) * 1e12


def main(argv=None):
    arguments = options(argv)
    return run(lambda: measure(arguments))


if __name__ == "__main__":
    sys.exit(main())
