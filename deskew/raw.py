# ============================================================================
# raw.py: ngspice transient raw file reader
# ============================================================================

from pathlib import Path

import numpy as np


class RawError(Exception):
    """A raw file that is missing, garbled, truncated or lacks a vector."""

    def __init__(self, path, problem):
        super().__init__(f"{path}: {problem}")
        self.path = str(path)
        self.problem = problem


# ---------------------------------------------------------------- header

def parse_header(path, text):
    fields = {}
    lines = text.split("\n")
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            return fields, lines[number + 1:]
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip().lower()] = value.strip()
    raise RawError(path, "header has no Variables section")


def header_count(path, fields, key):
    if key not in fields:
        raise RawError(path, f"header has no '{key}' line")
    try:
        count = int(fields[key])
    except ValueError:
        raise RawError(path, f"header '{key}' is not a number: {fields[key]!r}") from None
    if count < 1:
        raise RawError(path, f"header '{key}' is {count}")
    return count


def parse_variables(path, lines, count):
    names = []
    for number in range(count):
        if number >= len(lines):
            raise RawError(path, f"header lists {number} of {count} variables")
        words = lines[number].split()
        if len(words) < 3 or words[0] != str(number):
            raise RawError(path, f"variable line {number} is garbled: {lines[number]!r}")
        names.append(words[1].lower())
    if any(line.strip() for line in lines[count:]):
        raise RawError(path, f"header lists more than {count} variables")
    if len(set(names)) != len(names):
        raise RawError(path, "header lists a variable twice")
    return names


def check_plot(path, fields, names):
    plot = fields.get("plotname", "")
    if "transient" not in plot.lower():
        raise RawError(path, f"plot is '{plot}', not a transient analysis")
    flags = fields.get("flags", "").lower().split()
    if "complex" in flags:
        raise RawError(path, "plot holds complex data")
    if "real" not in flags or not set(flags) <= {"real", "padded"}:
        raise RawError(path, f"flags '{fields.get('flags', '')}' are not supported")
    if names[0] != "time":
        raise RawError(path, f"first variable is '{names[0]}', not time")


# ---------------------------------------------------------------- values

def binary_values(path, data, points, count):
    width = count * 8
    whole, partial = divmod(len(data), width)
    if whole < points:
        problem = f"truncated: holds {whole} of {points} points"
        if partial:
            problem += " and a partial point"
        raise RawError(path, problem)
    rest = data[points * width:]
    if rest.strip() and not rest.lstrip().startswith(b"Title:"):
        raise RawError(path, f"{len(rest)} bytes follow the last point")
    return np.frombuffer(data[:points * width], dtype="<f8").reshape(points, count)


def ascii_values(path, text, points, count):
    # A second plot may follow in the same file, and only the first is read.
    section = text.split("\nTitle:", 1)[0]
    words = section.split()
    whole, partial = divmod(len(words), count + 1)
    if whole < points:
        problem = f"truncated: holds {whole} of {points} points"
        if partial:
            problem += " and a partial point"
        raise RawError(path, problem)
    if not section.endswith("\n"):
        raise RawError(path, "truncated: the last point is cut short")
    if len(words) != points * (count + 1):
        raise RawError(path, f"{len(words) - points * (count + 1)} values follow the last point")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise RawError(path, "values section holds a word that is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise RawError(path, "point numbers in the values section are out of sequence")
    return table[:, 1:]


# ---------------------------------------------------------------- reader

def read_raw(path, names=None):
    """Return (time, vectors) from the first plot of a transient raw file.

    Names are lower-cased. With names given, only those vectors are returned,
    each found as written or as v(name) or i(name), because ngspice wraps the
    name of a voltage or current vector that a deck made with let.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(path, f"cannot be read ({error.strerror})") from None

    binary = data.find(b"\nBinary:\n")
    values = data.find(b"\nValues:\n")
    if binary < 0 and values < 0:
        raise RawError(path, "header has no Binary or Values section")
    start = min(offset for offset in (binary, values) if offset >= 0)
    fields, lines = parse_header(path, data[:start].decode("latin-1"))
    count = header_count(path, fields, "no. variables")
    points = header_count(path, fields, "no. points")
    variables = parse_variables(path, lines, count)
    check_plot(path, fields, variables)

    if start == binary:
        table = binary_values(path, data[start + 9:], points, count)
    else:
        table = ascii_values(path, data[start + 9:].decode("latin-1"), points, count)
    if not np.all(np.isfinite(table)):
        raise RawError(path, "values section holds a value that is not finite")
    time = table[:, 0].copy()
    if np.any(np.diff(time) < 0):
        raise RawError(path, "time runs backwards")
    vectors = {name: table[:, column].copy() for column, name in enumerate(variables)}

    if names is None:
        return time, vectors
    chosen = {}
    for name in names:
        key = name.lower()
        found = [form for form in (key, f"v({key})", f"i({key})") if form in vectors]
        if not found:
            raise RawError(path, f"holds no vector '{key}'")
        chosen[key] = vectors[found[0]]
    return time, chosen
