# ============================================================================
# lock.py: figures of the whole-circuit lock bench
# ============================================================================

import sys

import numpy as np

from .edges import crossings, tap_spacing, window
from .figures import (edge_noise, farthest, largest, overshoot, period_two, tap_ratios,
                      settle_time, supply_shift, window_mean)
from .report import Report, add_word, lane_pairs, load, parser, run, span_ns

VECTORS = ("dout_ip", "dout_ref", "tap9", "tap10", "vctrl", "vdd_ip", "i_ip")
LEAST_DELAY_TRAVEL = 1e-12   # s, smallest relative-delay travel for an overshoot


# ---------------------------------------------------------------- options

def options(argv):
    result = parser("lock", "Step, dither, supply rejection, lock time, period ratio, "
                            "power and overshoot of the lock bench.")
    add_word(result)
    result.add_argument("--code", type=int, default=15, help="IP lane code")
    result.add_argument("--en-ns", type=float, default=20, help="enable time")
    result.add_argument("--locked-ns", type=float, nargs=2, default=[360, 440], metavar=("START", "STOP"))
    result.add_argument("--psr-ns", type=float, nargs=2, default=[440, 520], metavar=("START", "STOP"))
    result.add_argument("--period-ns", type=float, default=5, help="reference period")
    result.add_argument("--data-mhz", type=float,
                        help="frequency of a data clock unrelated to the reference (default: DIN is the reference)")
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
    if arguments.data_mhz is not None and not arguments.data_mhz > 0:
        result.error("--data-mhz must be positive")
    arguments.data_period = arguments.period if arguments.data_mhz is None else 1e-6 / arguments.data_mhz
    if not arguments.enable < arguments.locked[0]:
        result.error("--en-ns must come before the locked window")
    return arguments


# ---------------------------------------------------------------- figures

class DelayFigures:
    """Relative-delay figures of one edge direction, from paired lane edges.

    The overshoot is read while locking, before the locked window's dither.
    """

    def __init__(self, pairs, code, enable, locked, period):
        self.pairs, self.code, self.enable, self.locked, self.period = pairs, code, enable, locked, period

    def locked_delay(self, direction):
        return window(self.pairs[direction], *self.locked, self.period, "locked window")[1]

    def step(self, direction):
        return np.mean(self.locked_delay(direction)) / self.code * 1e12

    def dither(self, direction):
        return np.ptp(self.locked_delay(direction)) * 1e12

    def noise(self, direction):
        return edge_noise(self.locked_delay(direction)) * 1e12

    def supply(self, direction, span):
        final = np.mean(self.locked_delay(direction))
        delay = window(self.pairs[direction], *span, self.period, "supply window")[1]
        return supply_shift(delay, final) * 1e12

    def lock_time(self, direction):
        final = np.mean(self.locked_delay(direction))
        times, delay = window(self.pairs[direction], self.enable, self.locked[1], self.period, "from enable")
        return settle_time(times, delay, final, self.enable) * 1e9

    def delay_overshoot(self, direction):
        final = np.mean(self.locked_delay(direction))
        times, delay = window(self.pairs[direction], self.enable, self.locked[0], self.period, "while locking")
        return overshoot(times, delay, self.enable, final, self.locked[0], LEAST_DELAY_TRAVEL)


def measure(arguments):
    time, vectors, threshold = load(arguments.raw, VECTORS, arguments.vnom)
    period, enable, locked = arguments.period, arguments.enable, arguments.locked
    pairs = lane_pairs(time, vectors, threshold, arguments.data_period)
    delays = DelayFigures(pairs, arguments.code, enable, locked, arguments.data_period)
    report = Report()

    # relative delay, rise and fall apart
    report.directions("step_ps", delays.step, lambda values: farthest(values, arguments.target_step_ps))
    report.directions("dither_ps", delays.dither, largest)
    report.directions("edge_noise_ps", delays.noise, largest)
    report.directions("psr_ps", lambda direction: delays.supply(direction, arguments.psr), largest)
    report.directions("lock_ns", delays.lock_time, largest)
    report.directions("overshoot_pct", delays.delay_overshoot, largest)

    # loop
    # The phase detector compares rising edges, so the taps are read on rising edges only.
    taps = {name: crossings(time, vectors[name], threshold)["rise"] for name in ("tap9", "tap10")}

    def ratios(start, stop):
        spacing = tap_spacing(taps["tap9"], taps["tap10"], start, stop, period)
        return tap_ratios(spacing, arguments.word, period)

    report.measure("period_ratio", lambda: np.mean(ratios(*locked)))
    report.measure("harmonic_max", lambda: np.max(ratios(enable, locked[1])))

    # VCTRL is sampled once a period, on the rising edges of tap 10.
    def vctrl_period_two():
        sampled = taps["tap10"][(taps["tap10"] >= locked[0]) & (taps["tap10"] < locked[1])]
        return period_two(np.interp(sampled, time, vectors["vctrl"])) * 1e3

    report.measure("vctrl_p2_mv", vctrl_period_two)

    # power
    report.measure("power_mw", lambda: window_mean(time, vectors["vdd_ip"] * vectors["i_ip"], *locked) * 1e3)
    return report


def main(argv=None):
    arguments = options(argv)
    return run(lambda: measure(arguments))


if __name__ == "__main__":
    sys.exit(main())
