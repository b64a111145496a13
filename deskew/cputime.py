# ============================================================================
# cputime.py: simulator CPU time in run logs, and its sum
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^cpu_minutes = (\S+)\s*$", re.MULTILINE)


class CpuError(Exception):
    """No CPU time can be read."""


# ---------------------------------------------------------------- one simulation
# ngspice's rusage reports elapsed time in an OpenMP build, so the deck calls this
# through its shell command instead, and the simulator's CPU time is read from /proc.

def process(pid, proc="/proc"):
    """Return (name, parent, cpu seconds) of a process from its stat line."""
    try:
        text = Path(proc, str(pid), "stat").read_text()
    except OSError as error:
        raise CpuError(f"cannot read the stat line of process {pid} ({error.strerror})") from None
    name_end = text.rfind(")")
    if name_end < 0:
        raise CpuError(f"stat line of process {pid} is garbled")
    name = text[text.find("(") + 1:name_end]
    fields = text[name_end + 2:].split()
    try:
        parent, user, system = int(fields[1]), int(fields[11]), int(fields[12])
    except (IndexError, ValueError):
        raise CpuError(f"stat line of process {pid} is garbled") from None
    return name, parent, (user + system) / os.sysconf("SC_CLK_TCK")


def simulator_seconds(start=None, proc="/proc", name="ngspice"):
    """CPU seconds of the nearest ancestor called name."""
    pid = os.getppid() if start is None else start
    for _ in range(8):
        if pid <= 1:
            break
        command, parent, seconds = process(pid, proc)
        if command == name:
            return seconds
        pid = parent
    raise CpuError(f"no {name} process above this one")


# ---------------------------------------------------------------- sum of a run

def log_minutes(path):
    """CPU minutes that one run log reports, or None when it has no line."""
    found = LINE.findall(Path(path).read_text(errors="replace"))
    if not found:
        return None
    if len(found) > 1:
        raise CpuError(f"{path} reports CPU time {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise CpuError(f"{path}: CPU time '{found[0]}' is not a number") from None
    if not value >= 0:
        raise CpuError(f"{path}: CPU time {value} is negative")
    return value


def wall_minutes(log):
    """Minutes from the deck's writing to the log's last change, for a log with no CPU line.

    One ngspice thread never uses more CPU than this, so it bounds the CPU time.
    """
    deck = Path(log).with_name("run.sp")
    if not deck.exists():
        raise CpuError(f"{log} has no CPU line and no run.sp beside it")
    return max(Path(log).stat().st_mtime - deck.stat().st_mtime, 0.0) / 60


def summary_log(log):
    """True for the log of a nested signoff run, such as a planted fault's.

    Its simulations have run logs of their own in its run/ folder, which the sum
    reads, so the summary itself carries no CPU time.
    """
    if Path(log).with_name("run.sp").exists():
        return False
    with open(log, errors="replace") as text:
        return text.readline().startswith("signoff ")


def total(folders):
    """Return [(log, minutes, source)] over every run.log under the folders.

    The source is "cpu" for a log that reports its CPU time, else "wall".
    """
    rows = []
    for folder in folders:
        logs = sorted(Path(folder).rglob("run.log"))
        commands = sorted(Path(folder).rglob("command.log"))
        if not logs and not commands:
            raise CpuError(f"no run.log under {folder}")
        for log in logs:
            if summary_log(log):
                continue
            minutes = log_minutes(log)
            rows.append((log, minutes, "cpu") if minutes is not None else (log, wall_minutes(log), "wall"))

        # A command bench has no deck to time, so its own CPU line is required.
        for log in commands:
            minutes = log_minutes(log)
            if minutes is None:
                raise CpuError(f"{log} reports no CPU time")
            rows.append((log, minutes, "cpu"))
    return rows


# ---------------------------------------------------------------- commands

def main(argv=None):
    command = argparse.ArgumentParser(prog="python3 -m deskew.cputime",
                                      description="Print the simulator's CPU time, or sum it over run logs.")
    actions = command.add_subparsers(dest="action", required=True)
    here = actions.add_parser("here", help="print the CPU minutes of the ngspice process that runs this command")
    here.add_argument("--name", default="cpu_minutes",
                      help="figure name; only cpu_minutes is summed, so a partial time takes another")
    summing = actions.add_parser("sum", help="sum the minutes of every run.log and command.log under the folders")
    summing.add_argument("folders", nargs="+")
    summing.add_argument("--limit", type=float, help="fail when the sum exceeds this many minutes")
    arguments = command.parse_args(argv)

    try:
        if arguments.action == "here":
            print(f"{arguments.name} = {simulator_seconds() / 60:.3f}")
            return 0
        rows = total(arguments.folders)
    except CpuError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for log, minutes, source in rows:
        print(f"{minutes:9.2f}  {source:4s}  {log}")
    whole = sum(minutes for _, minutes, _ in rows)
    walls = sum(source == "wall" for _, _, source in rows)
    print(f"cpu_minutes_total = {whole:.1f}")
    print(f"runs = {len(rows)}")
    if walls:
        print(f"note: wall time stands for CPU time in {walls} of {len(rows)} runs, so the sum is an upper bound")
    if arguments.limit is not None and whole > arguments.limit:
        print(f"error: {whole:.1f} minutes exceed the limit of {arguments.limit:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
