# ============================================================================
# lock.py: figures of the whole-circuit lock bench
# ============================================================================

import sys

import numpy as np

from .edges import crossings, tap_spacing, window
from .figures import (farthest, largest, overshoot, period_ratio, settle_time,
                      supply_shift, window_mean)
from .report import Report, add_word, lane_pairs, load, parser, run, span_ns

VECTORS = ("dout_ip", "dout_ref", "tap9", "tap10", "vctrl", "vdd_ip", "i_ip")


# ---------------------------------------------------------------- options

def options(argv):
    result = parser("lock", "Step, dither, supply rejection, lock time, period ratio, "
                            "power and overshoot of the lock bench.")
    add_word(result)
    result.add_argument("--code", type=int, default=15, help="IP lane code")
    result.add_argument("--en-ns", type=float, default=100, help="enable time")
    result.add_argument("--locked-ns", type=float, nargs=2, default=[600, 700], metavar=("START", "STOP"))
    result.add_argument("--psr-ns", type=float, nargs=2, default=[700, 740], metavar=("START", "STOP"))
    result.add_argument("--period-ns", type=float, default=5, help="reference period")
    result.add_argument("--target-step-ps", type=float, default=10)
    arguments = result.parse_args(argv)
    if arguments.code < 1:
        result.error("--code must be at least 1")
    if not arguments.period_ns > 0:
        result.error("--period-ns must be positive")
    arguments.locked = span_ns(result, arguments, "locked_ns")
    arguments.psr = span_ns(result, arguments, "psr_ns")
    arguments.enable = arguments.en_ns * 1e-9
    arguments.period = arguments.period_ns * 1e-9
    if not arguments.enable < arguments.locked[0]:
        result.error("--en-ns must come before the locked window")
    return arguments


# ---------------------------------------------------------------- figures

def measure(arguments):
    time, vectors, threshold = load(arguments.raw, VECTORS, arguments.vnom)
    period, enable, locked = arguments.period, arguments.enable, arguments.locked
    pairs = lane_pairs(time, vectors, threshold, period)
    report = Report()

    def locked_delay(direction):
        return window(pairs[direction], *locked, period, "locked window")[1]

    def step(direction):
        return np.mean(locked_delay(direction)) / arguments.code * 1e12

    def dither(direction):
        return np.ptp(locked_delay(direction)) * 1e12

    def supply(direction):
        final = np.mean(locked_delay(direction))
        delay = window(pairs[direction], *arguments.psr, period, "supply window")[1]
        return supply_shift(delay, final) * 1e12

    def lock_time(direction):
        final = np.mean(locked_delay(direction))
        times, delay = window(pairs[direction], enable, locked[1], period, "from enable")
        return settle_time(times, delay, final, enable) * 1e9

    # relative delay, rise and fall apart
    report.directions("step_ps", step, lambda values: farthest(values, arguments.target_step_ps))
    report.directions("dither_ps", dither, largest)
    report.directions("psr_ps", supply, largest)
    report.directions("lock_ns", lock_time, largest)

    # loop
    # The phase detector compares rising edges, so the tap spacing is read on rising edges only.
    taps = {name: crossings(time, vectors[name], threshold)["rise"] for name in ("tap9", "tap10")}
    report.measure("period_ratio", lambda: period_ratio(
        tap_spacing(taps["tap9"], taps["tap10"], *locked, period), arguments.word, period))

    def stability():
        final = window_mean(time, vectors["vctrl"], *locked)
        return overshoot(time, vectors["vctrl"], enable, final, locked[1])

    report.measure("overshoot_pct", stability)

    # power
    report.measure("power_mw", lambda: window_mean(time, vectors["vdd_ip"] * vectors["i_ip"], *locked) * 1e3)
    return report


def main(argv=None):
    arguments = options(argv)
    return run(lambda: measure(arguments))


if __name__ == "__main__":
    sys.exit(main())
