# ============================================================================
# report.py: figure lines and command-line plumbing
# ============================================================================

import argparse
import re
import sys

import numpy as np

from .edges import DIRECTIONS, Unmeasured, crossings, latency, pair_edges
from .raw import RawError, read_raw


# ---------------------------------------------------------------- figure lines

def plain(value):
    """Six significant digits with no exponent, so a small value keeps its unit."""
    return np.format_float_positional(value, precision=6, unique=False, fractional=False, trim="-")


class Report:
    """Lines of "name = value", and "# name: reason" for a missing figure."""

    def __init__(self):
        self.lines = []

    def measure(self, name, compute):
        try:
            value = float(compute())
            if not np.isfinite(value):
                raise Unmeasured("the result is not a finite number")
        except Unmeasured as error:
            self.lines.append(f"# {name}: {error}")
            return None
        self.lines.append(f"{name} = {plain(value)}")
        return value

    def directions(self, name, compute, worst):
        """Measure rise and fall apart, then report the worse as name."""
        position = len(self.lines)
        values = [self.measure(f"{name}_{direction}", lambda direction=direction: compute(direction))
                  for direction in DIRECTIONS]
        missing = [direction for direction, value in zip(DIRECTIONS, values) if value is None]
        if missing:
            line = f"# {name}: no value from the {' and '.join(missing)} edges"
        else:
            line = f"{name} = {plain(float(worst(values)))}"
        self.lines.insert(position, line)

    def text(self):
        return "\n".join(self.lines)


# ---------------------------------------------------------------- options

def parser(program, description):
    result = argparse.ArgumentParser(prog=f"python3 -m deskew.{program}", description=description)
    result.add_argument("raw", help="ngspice raw file of the bench")
    result.add_argument("--vnom", type=positive,
                        help="nominal supply in V (default: first sample of vdd_ip)")
    return result


def positive(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not positive")
    return value


def word_file(path):
    """The modulator word from a bench include's ".param word = N" line."""
    try:
        text = open(path).read()
    except OSError as error:
        raise argparse.ArgumentTypeError(f"cannot read {path}: {error.strerror}")
    found = re.findall(r"^\.param\s+word\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise argparse.ArgumentTypeError(f"{path} must hold exactly one '.param word = N' line, "
                                         f"not {len(found)}")
    return word(found[0])


def add_word(command):
    choice = command.add_mutually_exclusive_group(required=True)
    choice.add_argument("--word", type=word, help="modulator word, 0 to 255")
    choice.add_argument("--word-file", dest="word", type=word_file,
                        help="bench include holding '.param word = N'")


def word(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"word {text!r} is not a whole number")
    if not 0 <= value <= 255:
        raise argparse.ArgumentTypeError(f"word {value} is outside 0 to 255")
    return value


def span_ns(command, arguments, name):
    """Return a [start, stop) window option in seconds, checked for order."""
    start, stop = getattr(arguments, name)
    if not stop > start:
        command.error(f"--{name.replace('_', '-')} must run forward, not {start:g} to {stop:g}")
    return start * 1e-9, stop * 1e-9


# ---------------------------------------------------------------- reading

def load(raw, names, vnom):
    """Read the vectors and return (time, vectors, threshold)."""
    wanted = list(names) + (["vdd_ip"] if vnom is None else [])
    time, vectors = read_raw(raw, wanted)
    nominal = vectors["vdd_ip"][0] if vnom is None else vnom
    if not nominal > 0:
        raise RawError(raw, f"vdd_ip starts at {nominal:g} V, so no edge threshold can be set "
                            f"(give --vnom)")
    return time, vectors, nominal / 2


def lane_pairs(time, vectors, threshold, period, follow=False):
    """Pair IP and reference lane edges, each direction on its own.

    With follow, each reference edge is first moved by the IP lane's typical
    latency, so that a lane can be read against its own input.
    """
    ip = crossings(time, vectors["dout_ip"], threshold)
    ref = crossings(time, vectors["dout_ref"], threshold)
    result = {}
    for direction in DIRECTIONS:
        shift = 0.0
        if follow:
            # With no edge to follow, the windows report the lost edges.
            try:
                shift = latency(ip[direction], ref[direction], period)
            except Unmeasured:
                pass
        pairs = pair_edges(ip[direction], ref[direction] + shift, period / 4)
        pairs.delay += shift
        result[direction] = pairs
    return result


def run(measure):
    """Print the report, or a message and exit status 2 when the raw file fails."""
    try:
        report = measure()
    except RawError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(report.text())
    return 0
