#!/usr/bin/env python3
# ============================================================================
# trim.py: modulator word search for a 10 ps step
# ============================================================================

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from deskew.bench import inline    # noqa: E402

INCLUDE = ROOT / "benches" / "word.inc"
DECK = ROOT / "benches" / "lock.sp"

TARGET_PS   = 10.0
GRID        = 16            # word steps, so the pattern repeats within 16 cycles
LOWEST      = 64            # the dither budget holds from here
HIGHEST     = 192           # to here
RATIO_LIMIT = (0.98, 1.02)  # a run outside this did not lock to one period
MOST_RUNS   = 4
AT_ONCE     = 2
STOP_NS     = 440           # end of the locked window; the supply window is not needed


class TrimError(Exception):
    """A lock run that gave no usable figures."""


# ---------------------------------------------------------------- one lock run

def deck(word, header, netlist):
    """The lock bench cut at the locked window's end, with this word."""
    lines = DECK.read_text().splitlines()
    body = inline([line for line in lines[1:] if "benches/word.inc" not in line])
    params = [f".param word = {word}"]
    params += [f".param word{bit} = {word >> bit & 1}" for bit in range(8)]
    result = "\n".join([lines[0], f".include {header}", f".include {netlist}", *params, *body]) + "\n"
    result, count = re.subn(r"^tran 20p \d+n 0 20p$", f"tran 20p {STOP_NS}n 0 20p", result, flags=re.MULTILINE)
    if count != 1:
        raise TrimError("the lock deck has no single 'tran 20p ...n 0 20p' line to shorten")
    return result


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def lock_run(word, header, netlist, folder):
    """Return (step in ps, period ratio) of one lock run at this word."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset skywaterpdk\n")
    (folder / "lock.sp").write_text(deck(word, header, netlist))
    with open(folder / "ngspice.log", "w") as log:
        simulation = subprocess.run(["ngspice", "-b", "lock.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if simulation.returncode != 0 or not (folder / "lock.raw").exists():
        raise TrimError(f"the lock run at word {word} failed, see {folder / 'ngspice.log'}")

    measured = subprocess.run([sys.executable, "-m", "deskew.lock", str(folder / "lock.raw"),
                               "--word", str(word), "--psr-ns", str(STOP_NS - 1), str(STOP_NS)],
                              cwd=ROOT, capture_output=True, text=True)
    (folder / "figures.txt").write_text(measured.stdout + measured.stderr)
    if measured.returncode != 0:
        raise TrimError(f"no figures at word {word}: {measured.stderr.strip()}")
    values = figures(measured.stdout)
    missing = [name for name in ("step_ps_rise", "step_ps_fall", "period_ratio") if name not in values]
    if missing:
        raise TrimError(f"the lock run at word {word} gave no {', '.join(missing)}, see {folder / 'figures.txt'}")
    return (values["step_ps_rise"] + values["step_ps_fall"]) / 2, values["period_ratio"]


# ---------------------------------------------------------------- search

def on_grid(word):
    return min(HIGHEST, max(LOWEST, GRID * round(word / GRID)))


def predicted(word, step):
    """The step follows t_D, which is 5 ns over N_eff = 9 + word/256."""
    taps = (9 + word / 256) * step / TARGET_PS
    return on_grid((taps - 9) * 256)


def usable(run):
    return RATIO_LIMIT[0] <= run[1] <= RATIO_LIMIT[1]


def search(start, simulate):
    """Return {word: (step, ratio)} of every run, at most MOST_RUNS of them.

    After each round the word nearest the target predicts the next, which is
    run with its grid neighbour beyond the target, AT_ONCE runs at a time.
    """
    runs = {}
    pending = [start]
    while pending and len(runs) < MOST_RUNS:
        pending = pending[:MOST_RUNS - len(runs)]
        with ThreadPoolExecutor(AT_ONCE) as pool:
            runs.update(zip(pending, pool.map(simulate, pending)))
        for word in pending:
            if not usable(runs[word]):
                print(f"trim: word {word} rejected, period ratio {runs[word][1]:.4f} "
                      f"is outside {RATIO_LIMIT[0]} to {RATIO_LIMIT[1]}")

        good = {word: run for word, run in runs.items() if usable(run)}
        if not good:
            break
        nearest = min(good, key=lambda word: abs(good[word][0] - TARGET_PS))
        guess = predicted(nearest, good[nearest][0])
        beyond = GRID if good[nearest][0] > TARGET_PS else -GRID
        pending = [word for word in dict.fromkeys([guess, on_grid(guess + beyond)]) if word not in runs]
    return runs


# ---------------------------------------------------------------- word.inc

def write_include(best, runs):
    record = "\n".join(f"*   word {word:3d}: step {step:.3f} ps, period ratio {ratio:.4f}"
                       + ("" if usable((step, ratio)) else ", rejected")
                       for word, (step, ratio) in sorted(runs.items()))
    bits = "\n".join(f".param word{bit} = {best >> bit & 1}" for bit in reversed(range(8)))
    INCLUDE.write_text(f"""* ============================================================================
* word.inc: modulator word for a 10 ps step at typical
* ============================================================================
* Written by benches/trim.py (make trim) from lock bench runs of the schematic at
* typical, each step the mean of rising and falling edges over the locked window:
{record}
.param word  = {best}
{bits}
""")


def main():
    header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    folder = Path(folder)
    current = int(re.search(r"^\.param word\s*=\s*(\d+)", INCLUDE.read_text(), re.MULTILINE).group(1))

    try:
        runs = search(on_grid(current), lambda word: lock_run(word, header, netlist, folder / f"word{word}"))
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    good = {word: run for word, run in runs.items() if usable(run)}
    if not good:
        print("trim: every run was rejected, so benches/word.inc is left as it is", file=sys.stderr)
        return 1
    best = min(good, key=lambda word: abs(good[word][0] - TARGET_PS))
    write_include(best, runs)
    print(f"word = {best}")
    print(f"step_ps = {good[best][0]:.4f}")
    print(f"period_ratio = {good[best][1]:.4f}")
    print(f"runs = {len(runs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
