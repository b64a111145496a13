#!/usr/bin/env python3
# ============================================================================
# jitter.py: line jitter estimate at full code from .noise
# ============================================================================

import os
import resource
import subprocess
import sys
from argparse import ArgumentTypeError
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from deskew import jitter                                   # noqa: E402
from deskew.edges import DIRECTIONS, Unmeasured, crossings  # noqa: E402
from deskew.raw import RawError, read_raw                   # noqa: E402
from deskew.report import plain, word_file                  # noqa: E402

BENCHES = ROOT / "benches"
LANE    = ROOT / "spice" / "lane.spice"

PERIOD      = 5e-9
FIRST_VCTRL = 0.9
NEXT_VCTRL  = 0.8
MOST_RUNS   = 6
TOLERANCE   = 2.5e-3    # stage delay against its locked value
LARGEST     = 0.15      # V, largest search step
RAIL_STEP   = 2e-3      # V, rail step for the line's sensitivity
CHECK_CAP   = 10e-12    # F, load of each resistor check

# Instance paths of the noise deck's bias chain, for its resistors' check.
CHAIN = {"xvcdl": "vcdl", "xcp": "cp", "xlane": "lane"}

# An ngspice log with a line that starts with the first or holds the second
# did not run as written.
FAILED_START = ("Error", "ERROR")
FAILED_TEXT  = ("Transient op started", "DC solution failed", "doAnalyses:", "simulation(s) aborted")


class BenchError(Exception):
    """A simulation that failed or gave no usable result."""


# ---------------------------------------------------------------- one ngspice run

class Simulator:
    def __init__(self, header, netlist, folder, vdd):
        self.header, self.netlist, self.folder, self.vdd = header, netlist, folder, vdd
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset skywaterpdk\n")

    def deck(self, source, params):
        """Title line, models, cells, parameters, then the deck's body."""
        lines = source.read_text().splitlines() if isinstance(source, Path) else source
        values = [f".param {name} = {float(value):.10g}" for name, value in params.items()]
        return "\n".join([lines[0], f".include {self.header}", f".include {self.netlist}",
                          f".include {LANE}", *values, *lines[1:]]) + "\n"

    def run(self, name, text, outputs=()):
        """Run one deck and return its log, failing on any ngspice error."""
        (self.folder / f"{name}.sp").write_text(text)
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        log = self.folder / f"{name}.log"
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=stream,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        text = log.read_text(errors="replace")
        bad = [line for line in text.splitlines()
               if line.lstrip().startswith(FAILED_START) or any(part in line for part in FAILED_TEXT)]
        if done.returncode != 0 or bad:
            reason = bad[0].strip() if bad else f"exit status {done.returncode}"
            raise BenchError(f"{name}: {reason}, see {log}")
        missing = [output for output in outputs if not (self.folder / output).exists()]
        if missing:
            raise BenchError(f"{name} wrote no {', '.join(missing)}, see {log}")
        return text


def need(found, names, what):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{what} printed no {', '.join(missing)}")
    return [found[name] for name in names]


# ---------------------------------------------------------------- control voltage search

def search(simulate, target, vdd):
    """Return (vctrl, stage delay, op values) at the locked stage delay.

    Secant steps on the delay's inverse, which the degenerated bias makes
    nearly linear in VCTRL, each at most LARGEST. A run too slow to reach
    the fifth tap only moves the voltage up.
    """
    known = []
    guess = FIRST_VCTRL
    for _ in range(MOST_RUNS):
        delay, values = simulate(guess)
        if delay is not None and abs(delay / target - 1) < TOLERANCE:
            return guess, delay, values
        if delay is None:
            step = LARGEST
        else:
            known.append((guess, 1 / delay))
            if len(known) == 1:
                step = NEXT_VCTRL - guess
            else:
                (v0, r0), (v1, r1) = known[-2:]
                step = (1 / target - r1) * (v1 - v0) / (r1 - r0) if r1 != r0 else LARGEST
        guess = min(max(guess + max(-LARGEST, min(LARGEST, step)), 0.3), vdd)
    raise BenchError(f"no control voltage within {TOLERANCE:.2%} of the locked stage delay "
                     f"in {MOST_RUNS} runs")


def lock_run(simulator, vctrl, count):
    """Stage delay (None when the fifth tap is not reached) and op values at vctrl."""
    name = f"lock{next(count)}"
    log = simulator.run(name, simulator.deck(BENCHES / "jitter_lock.sp", {"vctrl": vctrl}), ["lock.raw"])
    values = jitter.values(log)
    time, vectors = read_raw(simulator.folder / "lock.raw", ["p1", "p5"])
    try:
        delay = jitter.tap_spacing(time, vectors["p1"], vectors["p5"], simulator.vdd / 2, 4)
    except Unmeasured:
        delay = None
    print(f"search: vctrl {vctrl:.4f} V, stage delay "
          + (f"{delay * 1e12:.2f} ps" if delay is not None else "beyond the run"), file=sys.stderr)
    return delay, dict(zip(("vbn", "vbp"), need(values, ["v(vbn)", "v(vbp)"], name)))


# ---------------------------------------------------------------- runs at the locked bias

def edges(simulator, bias):
    log = simulator.run("edges", simulator.deck(BENCHES / "jitter_edges.sp",
                                                {**bias, "step": RAIL_STEP}), ["edges.raw"])
    threshold, = need(jitter.values(log), ["v(trip)"], "edges")
    names = ["din", "out", "outn", "outp", "stage_in", "stage_out"]
    time, vectors = read_raw(simulator.folder / "edges.raw", names)

    half = simulator.vdd / 2
    nominal = jitter.line_delays(time, vectors["din"], vectors["out"], half)
    shifted = {rail: jitter.line_delays(time, vectors["din"], vectors[f"out{rail}"], half) for rail in "np"}
    sensitivity = {(rail, data): (shifted[rail][data] - nominal[data]) / RAIL_STEP
                   for rail in "np" for data in DIRECTIONS}

    # The stage's output must follow the data edge, as stage_counts takes it.
    stage = crossings(time, vectors["stage_out"], threshold)
    data = crossings(time, vectors["din"], half)
    if not (stage["rise"].size and stage["fall"].size and stage["rise"][0] > data["rise"][0]
            and stage["rise"][0] < stage["fall"][0]):
        raise BenchError("stage 8's output does not follow the data edge")
    cells = jitter.cell_edges(time, vectors["stage_in"], vectors["stage_out"], threshold, simulator.vdd)
    return threshold, sensitivity, cells


def noise(simulator, bias, vctrl, threshold, sensitivity, cells):
    params = {"vctrl": vctrl, **bias, "threshold": threshold,
              "in_rise": cells["rise"].level_in, "in_fall": cells["fall"].level_in}
    params.update({f"{data}_{rail}": sensitivity[(rail, data)] * 1e9
                   for rail in "np" for data in DIRECTIONS})
    spectra = ["bias_rise.txt", "bias_fall.txt", "cell_rise.txt", "cell_fall.txt"]
    log = simulator.run("noise", simulator.deck(BENCHES / "jitter_noise.sp", params),
                        spectra + ["bias_summary.txt"])
    found = jitter.values(log)
    current = dict(zip(DIRECTIONS, (abs(value) for value in need(found, ["i(vyr)", "i(vyf)"], "noise"))))

    summary = jitter.values((simulator.folder / "bias_summary.txt").read_text())
    text = LANE.read_text() + Path(simulator.netlist).read_text()
    chain = jitter.resistors(text, CHAIN)
    if not chain:
        raise BenchError("the bias chain holds no kit resistor, so the netlist was misread")
    jitter.check_contributions(summary, chain)

    bias_part = {data: jitter.bias_sigma(*jitter.read_spectrum(simulator.folder / f"bias_{data}.txt")) * 1e-9
                 for data in DIRECTIONS}
    total, = need(summary, ["onoise_total"], "the noise summary")
    if abs(bias_part["rise"] / (total * 1e-9) - 1) > 0.02:
        raise BenchError(f"the rail spectrum integrates to {bias_part['rise'] * 1e9:.4g} ns "
                         f"and ngspice's total reads {total:.4g} ns")
    cell = {direction: jitter.cell_sigma(*jitter.read_spectrum(simulator.folder / f"cell_{direction}.txt"),
                                         current[direction], cells[direction].duration)
            for direction in DIRECTIONS}
    return bias_part, cell, current, chain


def resistor_check(simulator, chain, temperature):
    kinds = jitter.kinds(chain)
    netlist, control = jitter.check_deck(kinds, CHECK_CAP)
    title = "* jitter_resistors: thermal noise of the kit's poly resistors into 10 pF"
    lines = [title, ".option sparse", *netlist, ".control", *control, ".endc", ".end"]
    log = simulator.run("resistors", simulator.deck(lines, {}))
    return jitter.check_resistors(jitter.values(log), kinds, temperature, CHECK_CAP)


# ---------------------------------------------------------------- figures

def report(vctrl, delay, sensitivity, cells, cell, current, bias_part, ratios):
    line = jitter.line_jitter(cell, bias_part)
    worse = jitter.worse(line)
    femto = 1e15
    rows = [("vctrl_v", vctrl), ("stage_delay_ps", delay * 1e12)]
    for data in DIRECTIONS:
        rows += [(f"vbnf_ps_per_mv_{data}", sensitivity[("n", data)] * 1e9),
                 (f"vbpf_ps_per_mv_{data}", sensitivity[("p", data)] * 1e9)]
    for direction in DIRECTIONS:
        rows += [(f"cell_slew_v_per_ns_{direction}", cells[direction].slew * 1e-9),
                 (f"cell_current_ua_{direction}", current[direction] * 1e6),
                 (f"cell_sigma_fs_{direction}", cell[direction] * femto)]
    rows += [("resistor_noise_ratio_min", min(ratios)), ("resistor_noise_ratio_max", max(ratios))]
    for data in DIRECTIONS:
        total, stage, bias = line[data]
        rows += [(f"jitter_fs_{data}", total * femto), (f"jitter_stage_fs_{data}", stage * femto),
                 (f"jitter_bias_fs_{data}", bias * femto)]
    total, stage, bias = line[worse]
    rows += [("jitter_fs", total * femto), ("jitter_stage_fs", stage * femto), ("jitter_bias_fs", bias * femto)]
    for name, value in rows:
        print(f"{name} = {plain(value)}")
    print("note: the jitter figures are an estimate from .noise at operating points, "
          "because ngspice has no periodic noise analysis")
    edge = "rising" if worse == "rise" else "falling"
    print(f"note: rail noise is counted from {jitter.LOOP_BANDWIDTH / 1e6:g} to {jitter.NYQUIST / 1e6:g} MHz "
          f"and stage noise from {jitter.LOOP_BANDWIDTH / 1e6:g} MHz up, and the plain figures are "
          f"those of the {edge} data edge")


# ---------------------------------------------------------------- main

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set, so this bench runs only through signoff")
    header, netlist, folder, vdd, temperature = (os.environ[name] for name in names)
    try:
        return header, netlist, folder, float(vdd), float(temperature)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {vdd!r} or SIGNOFF_TEMP {temperature!r} is not a number") from None


def main():
    status = 0
    try:
        header, netlist, folder, vdd, temperature = environment()
        word = word_file(BENCHES / "word.inc")
        target = PERIOD / (9 + word / 256)

        simulator = Simulator(header, netlist, Path(folder), vdd)
        count = iter(range(1, MOST_RUNS + 1))
        vctrl, delay, bias = search(lambda value: lock_run(simulator, value, count), target, vdd)
        threshold, sensitivity, cells = edges(simulator, bias)
        bias_part, cell, current, chain = noise(simulator, bias, vctrl, threshold, sensitivity, cells)
        ratios = resistor_check(simulator, chain, temperature)
        report(vctrl, delay, sensitivity, cells, cell, current, bias_part, ratios)
    except (BenchError, jitter.JitterError, Unmeasured, RawError, ArgumentTypeError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        status = 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.3f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
