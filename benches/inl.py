#!/usr/bin/env python3
# ============================================================================
# inl.py: INL over every code on the model with stage mismatch
# ============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from deskew.bench import BenchError, child_minutes, deck, icarus, simulate    # noqa: E402
from deskew.edges import DIRECTIONS, Unmeasured                       # noqa: E402
from deskew.inl import (CODES, code_delays, draw_errors, endpoint_inl,  # noqa: E402
                        read_model_delays, stage_spread)
from deskew.raw import RawError, read_raw                             # noqa: E402
from deskew.report import word_file                                   # noqa: E402

PERIOD     = 5e-9
FIRST_RISE = 28.5e-9         # rising data edge of code 0 in inl_stages.sp (t_code)
LANES      = 3
SAMPLES    = 1000            # model samples
SEED       = 2               # model draw; the stage run keeps the header's seed


def mismatch_header(header, folder):
    """The sign-off header with mismatch switched on, seed unchanged."""
    text = Path(header).read_text()
    text, count = re.subn(r"^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError("the sign-off header has no single '.param MC_MM_SWITCH=0' line")
    path = folder / "mismatch_header.spice"
    path.write_text(text)
    return path


def stage_steps(folder):
    """Steps of each stage, {direction: lanes x 15 in s}, and the mean lane delay at code 0.

    Each delay is read against the code-0 line at the same edge, which takes
    out the rails' settling.
    """
    time, vectors = read_raw(folder / "inl_stages.raw", ["din", "out0", "out1", "out2", "out3", "vdd_ip"])
    threshold = vectors["vdd_ip"][0] / 2
    reference = code_delays(time, vectors["din"], vectors["out0"], threshold, FIRST_RISE, PERIOD)
    steps = {direction: [] for direction in DIRECTIONS}
    latency = [float(np.mean(reference[direction])) for direction in DIRECTIONS]
    for lane in range(1, LANES + 1):
        delays = code_delays(time, vectors["din"], vectors[f"out{lane}"], threshold, FIRST_RISE, PERIOD)
        for direction in DIRECTIONS:
            steps[direction].append(np.diff(delays[direction] - reference[direction]))
    return {direction: np.array(values) for direction, values in steps.items()}, float(np.mean(latency))


def model_inl(folder, td, steps, latency, sigma, correlation):
    """Worst INL of each direction over the model samples, and their mean."""
    folder.mkdir(parents=True, exist_ok=True)
    gains = {direction: float(np.mean(steps[direction])) / td for direction in DIRECTIONS}
    errors = draw_errors(sigma, correlation, SAMPLES, SEED)
    lines = [f"{td * 1e12:.4f} {gains['rise']:.8f} {gains['fall']:.8f} {latency / td:.6f} {SAMPLES}"]
    lines += [" ".join(f"{value:.6f}" for value in row) for row in errors]
    (folder / "inl_samples.txt").write_text("\n".join(lines) + "\n")

    icarus("the lane model", "inl_tb", [ROOT / "model" / "vernier_model.sv", ROOT / "model" / "inl_tb.sv"], folder,
           [f"+samples={folder / 'inl_samples.txt'}", f"+delays={folder / 'inl_delays.csv'}"])

    delays = read_model_delays(folder / "inl_delays.csv", SAMPLES)
    worst = {direction: np.array([endpoint_inl(row) for row in delays[direction]]) for direction in DIRECTIONS}
    return worst


def main():
    header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    folder = Path(folder)
    word = word_file(ROOT / "benches" / "word.inc")
    td = PERIOD / (9 + word / 256)

    try:
        stages = folder / "stages"
        stages.mkdir(parents=True, exist_ok=True)
        text = deck(ROOT / "benches" / "inl_stages.sp", mismatch_header(header, stages), netlist)
        log = simulate("inl_stages", text, stages)
        steps, latency = stage_steps(stages)
        sigma, correlation = stage_spread(steps)
        for direction in DIRECTIONS:
            print(f"step_mean_ps_{direction} = {np.mean(steps[direction]) * 1e12:.4f}")
            print(f"step_sigma_pct_{direction} = {sigma[direction] * 100:.3f}")
        print(f"step_correlation = {correlation:.3f}")
        print(f"stages = {steps['rise'].size}")

        worst = model_inl(folder / "model", td, steps, latency, sigma, correlation)
        every = np.concatenate([worst[direction] for direction in DIRECTIONS])
        for direction in DIRECTIONS:
            print(f"inl_lsb_{direction} = {np.max(worst[direction]):.4f}")
        print(f"inl_median_lsb = {np.median(every):.4f}")
        print(f"inl_over_half_lsb = {int(np.sum(every > 0.5))}")
        print(f"inl_lsb = {np.max(every):.4f}")
        print(f"model samples: {SAMPLES} of each edge direction, seed {SEED}; the figure is the largest of them")
        if "vctrl_v" not in log:
            raise BenchError("the stage run printed no control voltage")
    except (BenchError, Unmeasured, RawError) as error:
        print(f"inl: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_minutes = {child_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
