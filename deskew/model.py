# ============================================================================
# model.py: figures of the real-number model and the short lock run
# ============================================================================

import csv
import sys

import numpy as np

from .edges import DIRECTIONS, Unmeasured, crossings, pair_edges, tap_spacing, window
from .figures import farthest, period_ratio
from .lock import DelayFigures
from .report import Report, add_word, lane_pairs, load, parser, run, span_ns

COLUMNS = ("kind", "level", "time_ps", "vctrl", "td_ps")


class EdgeFileError(Exception):
    """An edge file of the model that cannot be read."""


# ---------------------------------------------------------------- model edge file

def read_edges(path):
    """Return {"ip": {...}, "ref": {...}, "loop": {...}} of numpy arrays, times in s."""
    rows = {"ip": [], "ref": [], "loop": []}
    try:
        with open(path, newline="") as handle:
            table = csv.reader(handle)
            header = next(table, None)
            if tuple(header or ()) != COLUMNS:
                raise EdgeFileError(f"{path}: header is {header}, not {','.join(COLUMNS)}")
            for number, row in enumerate(table, start=2):
                if len(row) != len(COLUMNS) or row[0] not in rows:
                    raise EdgeFileError(f"{path}: line {number} is not an edge record: {row}")
                try:
                    rows[row[0]].append([float(value) for value in row[1:]])
                except ValueError:
                    raise EdgeFileError(f"{path}: line {number} holds a value that is not a number") from None
    except OSError as error:
        raise EdgeFileError(f"{path} cannot be read ({error.strerror})") from None

    result = {}
    for kind, values in rows.items():
        table = np.array(values, dtype=float).reshape(-1, 4)
        result[kind] = {"level": table[:, 0], "time": table[:, 1] * 1e-12,
                        "vctrl": table[:, 2], "td": table[:, 3] * 1e-12}
    return result


def model_pairs(edges, period):
    """Pair IP and reference lane edges of the model, each direction on its own."""
    result = {}
    for direction, level in zip(DIRECTIONS, (1, 0)):
        ip = edges["ip"]["time"][edges["ip"]["level"] == level]
        ref = edges["ref"]["time"][edges["ref"]["level"] == level]
        result[direction] = pair_edges(ip, ref, period / 4)
    return result


# ---------------------------------------------------------------- model figures

def model_report(edges, code, enable, locked, period, target):
    delays = DelayFigures(model_pairs(edges, period), code, enable, locked, period)
    report = Report()

    def loop_mean(name, scale):
        loop = edges["loop"]
        inside = (loop["time"] >= locked[0]) & (loop["time"] < locked[1])
        if not inside.any():
            raise Unmeasured("no loop record in the locked window")
        return np.mean(loop[name][inside]) * scale

    report.directions("step_ps", delays.step, lambda values: farthest(values, target))
    report.directions("dither_ps", delays.dither, max)
    report.directions("lock_ns", delays.lock_time, max)
    report.directions("overshoot_pct", delays.delay_overshoot, max)
    report.measure("td_ps", lambda: loop_mean("td", 1e12))
    report.measure("vctrl_v", lambda: loop_mean("vctrl", 1))
    return report


# ---------------------------------------------------------------- short transistor run

def run_report(time, vectors, threshold, word, locked, period):
    """Step of each edge direction and the period ratio of a short lock run."""
    pairs = lane_pairs(time, vectors, threshold, period)
    delays = DelayFigures(pairs, 15, locked[0], locked, period)
    report = Report()

    def drift(direction):
        times, delay = window(pairs[direction], *locked, period, "locked window")
        if len(delay) < 2:
            raise Unmeasured("fewer than two edges in the locked window")
        return np.polyfit(times, delay, 1)[0] * (locked[1] - locked[0]) / 15 * 1e12

    taps = {name: crossings(time, vectors[name], threshold)["rise"] for name in ("tap9", "tap10")}

    for direction in DIRECTIONS:
        report.measure(f"step_ps_{direction}", lambda direction=direction: delays.step(direction))
        report.measure(f"step_drift_ps_{direction}", lambda direction=direction: drift(direction))
    report.measure("period_ratio", lambda: period_ratio(
        tap_spacing(taps["tap9"], taps["tap10"], *locked, period), word, period))
    return report


# ---------------------------------------------------------------- command line

def options(argv):
    result = parser("model", "Step per edge direction and period ratio of the short whole-circuit run.")
    add_word(result)
    result.add_argument("--locked-ns", type=float, nargs=2, default=[120, 150], metavar=("START", "STOP"))
    result.add_argument("--period-ns", type=float, default=5, help="reference period")
    arguments = result.parse_args(argv)
    if not arguments.period_ns > 0:
        result.error("--period-ns must be positive")
    arguments.locked = span_ns(result, arguments, "locked_ns")
    arguments.period = arguments.period_ns * 1e-9
    return arguments


def main(argv=None):
    arguments = options(argv)

    def measure():
        time, vectors, threshold = load(arguments.raw, ("dout_ip", "dout_ref", "tap9", "tap10", "vdd_ip"),
                                        arguments.vnom)
        return run_report(time, vectors, threshold, arguments.word, arguments.locked, arguments.period)

    return run(measure)


if __name__ == "__main__":
    sys.exit(main())
