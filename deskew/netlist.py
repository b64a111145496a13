# ============================================================================
# netlist.py: parallel devices of an extracted netlist merged
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
AREAS    = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    """An extracted netlist line that cannot be read."""


def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not found:
        raise NetlistError(f"{text!r} is not a number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1)


def device(line):
    """Return (name, drain, gate, source, bulk, model, params) of an X line."""
    words = line.split()
    if len(words) < 7:
        raise NetlistError(f"device line has too few fields: {line!r}")
    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not value:
            raise NetlistError(f"device parameter is not key=value: {word!r} in {line!r}")
        params[key.lower()] = value
    missing = [key for key in ("w", "l") + AREAS if key not in params]
    if missing:
        raise NetlistError(f"device has no {', '.join(missing)}: {line!r}")
    return (*words[:6], params)


# ---------------------------------------------------------------- merge
# Devices on the same four nets with the same model, W and L are one device
# with m copies. Junction areas and perimeters are linear in the model, so the
# copies carry their mean. A device with all four terminals on one net holds
# no charge that can move and is left out.

def merge(text):
    """Return (netlist, devices kept, devices left out)."""
    lines, groups, order, shorted = [], {}, [], 0
    for line in text.splitlines():
        if line.startswith("+"):
            raise NetlistError(f"continuation lines are not read: {line!r}")
        if not line[:1].upper() == "X":
            lines.append(line)
            continue
        name, drain, gate, source, bulk, model, params = device(line)
        if drain == gate == source == bulk:
            shorted += 1
            continue
        areas = [number(params[key]) for key in AREAS]
        if source < drain:
            drain, source = source, drain
            areas = [areas[1], areas[0], areas[3], areas[2]]
        key = (drain, gate, source, bulk, model, params["w"], params["l"])
        if key not in groups:
            groups[key] = [name, 0, [0.0] * 4]
            order.append(key)
            lines.append(key)
        group = groups[key]
        group[1] += 1
        group[2] = [total + area for total, area in zip(group[2], areas)]

    result = []
    for line in lines:
        if isinstance(line, tuple):
            name, count, totals = groups[line]
            drain, gate, source, bulk, model, width, length = line
            areas = " ".join(f"{key}={total / count:.6g}" for key, total in zip(AREAS, totals))
            copies = f" m={count}" if count > 1 else ""
            line = f"{name} {drain} {gate} {source} {bulk} {model} {areas} w={width} l={length}{copies}"
        result.append(line)
    return "\n".join(result) + "\n", len(order), shorted


def main(argv=None):
    command = argparse.ArgumentParser(prog="python3 -m deskew.netlist",
                                      description="Merge the parallel devices of an extracted netlist.")
    command.add_argument("source", type=Path)
    command.add_argument("target", type=Path)
    arguments = command.parse_args(argv)
    try:
        text, kept, shorted = merge(arguments.source.read_text())
    except (OSError, NetlistError) as error:
        print(f"error: {arguments.source}: {error}", file=sys.stderr)
        return 2
    if kept == 0:
        print(f"error: {arguments.source} holds no device", file=sys.stderr)
        return 2
    header = (f"* Written by python3 -m deskew.netlist from {arguments.source}: parallel devices "
              f"merged, {kept} kept, {shorted} with all terminals on one net left out\n")
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text(header + text)
    print(f"{arguments.target}: {kept} devices, {shorted} left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
