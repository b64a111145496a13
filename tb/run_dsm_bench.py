#!/usr/bin/env python3
# ============================================================================
# run_dsm_bench.py: compile and run the modulator testbench
# ============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
SOURCES = ["tb/dsm_tb.sv", "rtl/dsm_select.sv", "rtl/dsm.sv"]
TOP     = "dsm_tb"
KIT     = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")

# The kit's functional models without power pins, with no unit delay on the
# flip-flop, so SEL changes on the clock edge as in the RTL.
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]

FAILURES = re.compile(r"^failures = (\S*)\s*$")


class BenchError(Exception):
    """The bench did not run to its end."""


# ---------------------------------------------------------------- kit models

def kit_files():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise BenchError(f"no kit model {path}")
    return files


# ---------------------------------------------------------------- compile and run

def run(command, log):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    return result.returncode, Path(log).read_text()


def bench(work):
    image = work / "dsm_tb.vvp"
    libraries = [argument for path in kit_files() for argument in ("-l", str(path))]
    command = ["iverilog", "-g2012", *DEFINES, "-s", TOP, "-o", str(image), *SOURCES, *libraries]
    status, text = run(command, work / "iverilog.log")
    if status != 0:
        sys.stdout.write(text)
        raise BenchError(f"iverilog stopped with status {status}")

    status, text = run(["vvp", "-n", str(image)], work / "vvp.log")
    lines = text.splitlines()
    for line in lines:
        if not FAILURES.match(line):
            print(line)
    if status != 0:
        raise BenchError(f"vvp stopped with status {status}")

    counts = [FAILURES.match(line).group(1) for line in lines if FAILURES.match(line)]
    if len(counts) != 1:
        raise BenchError(f"the bench printed {len(counts)} failure counts, not one")
    if not counts[0].isdigit():
        raise BenchError(f"failure count '{counts[0]}' is not a number")
    return int(counts[0])


# ---------------------------------------------------------------- main

def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "tb")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        failures = bench(work)
    except (BenchError, OSError) as error:
        print(f"dsm_bench: {error}")
        print(f"cpu_minutes = {cpu_minutes():.4f}")
        return 1
    print(f"failures = {failures}")
    print(f"cpu_minutes = {cpu_minutes():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
