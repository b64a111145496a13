# ============================================================================
# held.py: step and supply shift of two lanes on a held bias
# ============================================================================

import sys

from .figures import farthest, largest
from .lock import DelayFigures
from .report import Report, lane_pairs, load, parser, run, span_ns

VECTORS = ("dout_ip", "dout_ref")


def options(argv):
    result = parser("held", "Step and supply shift of a lane against a code-0 lane, both on a held "
                            "bias and one data signal.")
    result.add_argument("--code", type=int, default=15, help="IP lane code")
    result.add_argument("--data-period-ns", type=float, required=True, help="period of the data clock")
    result.add_argument("--flat-ns", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                        help="window before the supply ripple, which sets each edge's reference delay")
    result.add_argument("--ripple-ns", type=float, nargs=2, metavar=("START", "STOP"),
                        help="window with the supply ripple (default: no supply figure)")
    result.add_argument("--target-step-ps", type=float, default=10)
    arguments = result.parse_args(argv)
    if arguments.code < 1:
        result.error("--code must be at least 1")
    if not arguments.data_period_ns > 0:
        result.error("--data-period-ns must be positive")
    arguments.flat = span_ns(result, arguments, "flat_ns")
    arguments.ripple = None
    if arguments.ripple_ns is not None:
        arguments.ripple = span_ns(result, arguments, "ripple_ns")
        if arguments.ripple[0] < arguments.flat[1]:
            result.error("--ripple-ns must start after the flat window")
    arguments.period = arguments.data_period_ns * 1e-9
    return arguments


def measure(arguments):
    time, vectors, threshold = load(arguments.raw, VECTORS, arguments.vnom)
    pairs = lane_pairs(time, vectors, threshold, arguments.period)
    delays = DelayFigures(pairs, arguments.code, 0.0, arguments.flat, arguments.period)
    report = Report()
    report.directions("step_ps", delays.step, lambda values: farthest(values, arguments.target_step_ps))
    if arguments.ripple is not None:
        report.directions("supply_ps", lambda direction: delays.supply(direction, arguments.ripple), largest)
    return report


def main(argv=None):
    arguments = options(argv)
    return run(lambda: measure(arguments))


if __name__ == "__main__":
    sys.exit(main())
