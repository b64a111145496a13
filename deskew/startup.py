# ============================================================================
# startup.py: period ratio of the start-up bench
# ============================================================================

import sys

from .edges import crossings, tap_spacing
from .figures import period_ratio
from .report import Report, add_word, load, parser, run, span_ns


# ---------------------------------------------------------------- options

def options(argv):
    result = parser("startup", "Period ratio of the start-up bench, read from the tap spacing.")
    add_word(result)
    result.add_argument("--locked-ns", type=float, nargs=2, default=[600, 700], metavar=("START", "STOP"))
    result.add_argument("--period-ns", type=float, default=5, help="reference period")
    arguments = result.parse_args(argv)
    if not arguments.period_ns > 0:
        result.error("--period-ns must be positive")
    arguments.locked = span_ns(result, arguments, "locked_ns")
    arguments.period = arguments.period_ns * 1e-9
    return arguments


# ---------------------------------------------------------------- figures

def measure(arguments):
    time, vectors, threshold = load(arguments.raw, ("tap9", "tap10"), arguments.vnom)
    taps = {name: crossings(time, vectors[name], threshold)["rise"] for name in ("tap9", "tap10")}
    report = Report()
    report.measure("period_ratio", lambda: period_ratio(
        tap_spacing(taps["tap9"], taps["tap10"], *arguments.locked, arguments.period),
        arguments.word, arguments.period))
    return report


def main(argv=None):
    arguments = options(argv)
    return run(lambda: measure(arguments))


if __name__ == "__main__":
    sys.exit(main())
