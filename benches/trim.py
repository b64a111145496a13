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
INCLUDE = ROOT / "benches" / "word.inc"
DECK = ROOT / "benches" / "lock.sp"

TARGET_PS = 10.0
GRID = 16                   # word steps, so the pattern repeats within 16 cycles
LOWEST, HIGHEST = 64, 192   # the dither budget holds over this range
STOP_NS = 600
LOCKED_NS = (500, 600)


# ---------------------------------------------------------------- one lock run

def deck(word, header, netlist):
    """The lock bench cut at 600 ns, with this word and the corner's header."""
    text = DECK.read_text().replace("$ROOT", str(ROOT))
    lines = text.splitlines()
    body = [line for line in lines[1:] if "benches/word.inc" not in line]
    params = [f".param word = {word}"]
    params += [f".param word{bit} = {word >> bit & 1}" for bit in range(8)]
    result = "\n".join([lines[0], f".include {header}", f".include {netlist}", *params, *body]) + "\n"
    result, count = re.subn(r"tran 20p 740n 0 20p", f"tran 20p {STOP_NS}n 0 20p", result)
    if count != 1:
        raise SystemExit("trim: the lock deck has no 'tran 20p 740n 0 20p' line to shorten")
    return result


def lock_run(word, header, netlist, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset skywaterpdk\n")
    (folder / "lock.sp").write_text(deck(word, header, netlist))
    with open(folder / "ngspice.log", "w") as log:
        simulation = subprocess.run(["ngspice", "-b", "lock.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if simulation.returncode != 0 or not (folder / "lock.raw").exists():
        raise SystemExit(f"trim: the lock run at word {word} failed, see {folder / 'ngspice.log'}")
    figures = subprocess.run([sys.executable, "-m", "deskew.lock", str(folder / "lock.raw"),
                              "--word", str(word), "--locked-ns", *map(str, LOCKED_NS),
                              "--psr-ns", str(LOCKED_NS[1] - 1), str(LOCKED_NS[1])],
                             cwd=ROOT, capture_output=True, text=True)
    if figures.returncode != 0:
        raise SystemExit(f"trim: no figures at word {word}: {figures.stderr.strip()}")
    values = dict(re.findall(r"^(step_ps_rise|step_ps_fall|period_ratio) = (\S+)$", figures.stdout, re.MULTILINE))
    if "step_ps_rise" not in values or "step_ps_fall" not in values:
        raise SystemExit(f"trim: the lock run at word {word} gave no step:\n{figures.stdout}")
    return (float(values["step_ps_rise"]) + float(values["step_ps_fall"])) / 2


# ---------------------------------------------------------------- search

def on_grid(word):
    return min(HIGHEST, max(LOWEST, GRID * round(word / GRID)))


def predicted(word, step):
    """The step follows t_D, which is 5 ns over N_eff = 9 + word/256."""
    taps = (9 + word / 256) * step / TARGET_PS
    return on_grid((taps - 9) * 256)


def main():
    header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    folder = Path(folder)
    current = int(re.search(r"^\.param word\s*=\s*(\d+)", INCLUDE.read_text(), re.MULTILINE).group(1))

    # first run at the committed word, then the prediction and its neighbour side by side
    runs = {current: lock_run(current, header, netlist, folder / f"word{current}")}
    guess = predicted(current, runs[current])
    if guess != current:
        neighbour = on_grid(guess + GRID if runs[current] > TARGET_PS else guess - GRID)
        candidates = [word for word in dict.fromkeys([guess, neighbour]) if word not in runs]
        with ThreadPoolExecutor(len(candidates)) as pool:
            steps = pool.map(lambda word: lock_run(word, header, netlist, folder / f"word{word}"), candidates)
        runs.update(zip(candidates, steps))

    best = min(runs, key=lambda word: abs(runs[word] - TARGET_PS))
    record = ", ".join(f"word {word}: {step:.3f} ps" for word, step in runs.items())
    bits = "\n".join(f".param word{bit} = {best >> bit & 1}" for bit in reversed(range(8)))
    INCLUDE.write_text(f"""* ============================================================================
* word.inc: modulator word for a 10 ps step at typical
* ============================================================================
* Written by benches/trim.py (signoff sim signoff/deskew.toml trim --corner typical),
* from lock runs of the schematic at typical, mean of rising and falling steps over
* 500 to 600 ns: {record}.
.param word  = {best}
{bits}
""")
    print(f"word = {best}")
    print(f"step_ps = {runs[best]:.4f}")
    print(f"runs = {len(runs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
