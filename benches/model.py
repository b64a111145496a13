#!/usr/bin/env python3
# ============================================================================
# model.py: real-number model against the transistors' locked step
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from deskew.bench import BenchError, child_minutes, deck, figures, icarus, need, simulate  # noqa: E402
from deskew.edges import Unmeasured                                              # noqa: E402
from deskew.model import EdgeFileError, model_report, read_edges                 # noqa: E402
from deskew.report import word_file                                              # noqa: E402

PERIOD     = 5e-9
ENABLE     = 20e-9
MODEL_STOP = 600e-9
MODEL_LOCK = (500e-9, 580e-9)
RUN_LOCK   = (120e-9, 150e-9)

MAY_FAIL = {"vcdl_block": ("first", "second", "firstf", "secondf")}
BLOCKS = ("vcdl_block", "tapmux_block", "pfd_block", "cp_block", "lanebias_block", "vernier_block")
MODEL_SOURCES = ["rtl/dsm.sv", "model/vcdl_model.sv", "model/tapmux_model.sv", "model/pfd_model.sv",
                 "model/cp_model.sv", "model/lanebias_model.sv", "model/vernier_model.sv",
                 "model/deskew_model.sv"]


# ---------------------------------------------------------------- block parameters

def vcdl_curve(log):
    """Points (VCTRL, t_D, bias current) of the running line that carry an edge."""
    points = [tuple(float(value) for value in found) for found in
              re.findall(r"^vctrl (\S+) td_ps (\S+) ibias_ua (\S+)$", log, re.MULTILINE)]
    points = [(v, td * 1e-12, i * 1e-6) for v, td, i in points if 0 < td * 1e-12 < PERIOD / 2]
    if len(points) < 3:
        raise BenchError(f"vcdl_block gave {len(points)} usable points of its curve")
    return sorted(points)


def control_for(curve, td):
    """VCTRL for a stage delay, on 1/t_D, which is nearly linear in VCTRL."""
    control = np.array([v for v, _, _ in curve])
    rate = np.array([1 / delay for _, delay, _ in curve])
    if not rate[0] <= 1 / td <= rate[-1]:
        raise BenchError(f"t_D = {td * 1e12:.1f} ps lies outside the VCDL curve")
    return float(np.interp(1 / td, rate, control))


def offset_delay(curve, td):
    """t_0 of the stage, the intercept of t_D against 1/I between the bracketing points."""
    for (v1, t1, i1), (v2, t2, i2) in zip(curve, curve[1:]):
        if t2 <= td <= t1:
            return (t2 * i2 - t1 * i1) / (i2 - i1)
    raise BenchError(f"no two points of the VCDL curve bracket t_D = {td * 1e12:.1f} ps")


def pump_table(log):
    rows = [tuple(float(value) for value in found) for found in
            re.findall(r"^level (\S+) iup_ua (\S+) idn_ua (\S+) idle_ua (\S+) qlock_fc (\S+)$", log, re.MULTILINE)]
    if len(rows) < 2:
        raise BenchError(f"cp_block gave {len(rows)} pump levels")
    return rows


def parameters(logs, word, vdd):
    """Lines of deskew_params.svh, and the figures they came from."""
    td_target = PERIOD / (9 + word / 256)
    curve = vcdl_curve(logs["vcdl_block"])
    tap = figures(logs["tapmux_block"])
    tap9_rise, tap9_fall, tap10_rise, tap10_fall, ref_rise, ref_fall = need(
        tap, "tapmux_block", "fb_rise_tap9_ps", "fb_fall_tap9_ps", "fb_rise_tap10_ps",
        "fb_fall_tap10_ps", "rref_rise_ps", "rref_fall_ps")
    detector = figures(logs["pfd_block"])
    reset, offset, dn_gain, up_gain = need(detector, "pfd_block", "reset_ps", "offset_ps",
                                           "dn_ps_for_100ps", "up_ps_for_100ps")
    pump = figures(logs["cp_block"])
    c1, c2, r = need(pump, "cp_block", "filter_c1_pf", "filter_c2_pf", "filter_r_kohm")
    bias = figures(logs["lanebias_block"])
    tau_n, tau_p = need(bias, "lanebias_block", "tau_n_ns", "tau_p_ns")
    lane = figures(logs["vernier_block"])
    td_lane, step_rise, step_fall, lane0 = need(lane, "vernier_block", "td_ps", "step_rise_ps",
                                                "step_fall_ps", "lane0_ps")
    t0 = offset_delay(curve, td_lane * 1e-12) * 1e12

    # The cp_block pulses at lock last 400 ps between 50 ps edges, so 450 ps at mid-swing.
    pulse = 450e-12
    lines = [f"vdd = {vdd:.4f};"]
    for k, (v, td, _) in enumerate(curve):
        lines.append(f"line.control[{k}] = {v:.6f}; line.rate[{k}] = {1 / (td * 1e12):.9e};")
    lines.append(f"line.points = {len(curve)};")
    lines += [f"selector.tap9_rise = {tap9_rise:.3f};", f"selector.tap9_fall = {tap9_fall:.3f};",
              f"selector.tap10_rise = {tap10_rise:.3f};", f"selector.tap10_fall = {tap10_fall:.3f};",
              f"selector.ref_rise = {ref_rise:.3f};", f"selector.ref_fall = {ref_fall:.3f};",
              f"detector.reset_delay = {reset:.3f};", f"detector.offset = {offset:.3f};"]
    for k, (v, up, dn, idle, charge) in enumerate(pump_table(logs["cp_block"])):
        switching = charge * 1e-15 - (up - dn) * 1e-6 * pulse - idle * 1e-6 * PERIOD
        lines.append(f"pump.level[{k}] = {v:.4f}; pump.source[{k}] = {up * 1e-6:.6e}; "
                     f"pump.sink[{k}] = {dn * 1e-6:.6e}; pump.idle[{k}] = {idle * 1e-6:.6e}; "
                     f"pump.switching[{k}] = {switching:.6e};")
    lines += [f"pump.levels = {len(pump_table(logs['cp_block']))};",
              f"pump.c1 = {c1 * 1e-12:.6e};", f"pump.c2 = {c2 * 1e-12:.6e};", f"pump.r = {r * 1e3:.6e};",
              f"filter.tau = {(tau_n + tau_p) / 2 * 1e3:.3f};",
              f"lane.t0 = {t0:.4f};",
              f"lane.gain_rise = {step_rise / (td_lane - t0):.8f};",
              f"lane.gain_fall = {step_fall / (td_lane - t0):.8f};",
              f"lane.latency = {lane0 / td_lane:.6f};"]
    lock_level = control_for(curve, td_target)
    rows = pump_table(logs["cp_block"])
    levels = [row[0] for row in rows]
    record = {"td_target_ps": td_target * 1e12, "vctrl_start_v": lock_level,
              "selector_offset_ps": ((1 - word / 256) * tap9_rise + word / 256 * tap10_rise) - ref_rise,
              "pfd_reset_ps": reset, "pfd_offset_ps": offset,
              "pfd_gain_dn": (dn_gain + offset) / 100, "pfd_gain_up": (up_gain - offset) / 100,
              "pump_up_ua": float(np.interp(lock_level, levels, [row[1] for row in rows])),
              "pump_dn_ua": float(np.interp(lock_level, levels, [row[2] for row in rows])),
              "filter_c1_pf": c1, "filter_r_kohm": r, "filter_c2_pf": c2,
              "lane_tau_n_ns": tau_n, "lane_tau_p_ns": tau_p,
              "cell_t0_ps": t0, "vernier_td_ps": td_lane,
              "vernier_step_rise_ps": step_rise, "vernier_step_fall_ps": step_fall,
              "lane_latency_ps": lane0}
    return lines, record


# ---------------------------------------------------------------- model

def run_model(lines, word, folder):
    folder.mkdir(parents=True, exist_ok=True)
    header = ["// deskew_params.svh: model parameters at one corner",
              "// Written by benches/model.py from the block benches of this run."]
    (folder / "deskew_params.svh").write_text("\n".join(header + lines) + "\n")
    sources = [ROOT / source for source in MODEL_SOURCES] + [ROOT / "model" / "lock_tb.sv"]
    edges = folder / "model_edges.csv"
    icarus("the model", "lock_tb", sources, folder,
           [f"+word={word}", f"+stop_ps={MODEL_STOP * 1e12:.0f}", f"+edges={edges}"], [folder])
    try:
        return model_report(read_edges(edges), 15, ENABLE, MODEL_LOCK, PERIOD, 10.0)
    except (EdgeFileError, Unmeasured) as error:
        raise BenchError(f"model figures: {error}") from None


# ---------------------------------------------------------------- command

def main():
    header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    folder = Path(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    word = word_file(ROOT / "benches" / "word.inc")

    try:
        def run_block(name, params=()):
            text = deck(ROOT / "benches" / f"{name}.sp", header, netlist, params)
            return simulate(name, text, folder / name, MAY_FAIL.get(name, ()))

        # One simulation at a time: the sign-off already runs up to four benches at
        # once, and each run reads more CPU time the more run beside it. The
        # vernier bench starts its search where the VCDL curve puts the lock.
        logs = {"vcdl_block": run_block("vcdl_block")}
        guess = control_for(vcdl_curve(logs["vcdl_block"]), PERIOD / (9 + word / 256))
        logs["vernier_block"] = run_block("vernier_block", [("v_guess", f"{guess:.4f}")])
        for name in BLOCKS:
            if name not in logs:
                logs[name] = run_block(name)
        lines, record = parameters(logs, word, vdd)
        for name, value in record.items():
            print(f"{name} = {value:.6g}")

        report = run_model(lines, word, folder / "model")
        values = figures(report.text())
        # The step of the worse direction is printed below, against the transistors'.
        for line in report.text().splitlines():
            if not line.startswith("step_ps ="):
                print(line if line.startswith("#") else f"model_{line}")

        run_deck = deck(ROOT / "benches" / "locked_step.sp", header, netlist,
                        [("v_start", f"{record['vctrl_start_v']:.5f}")])
        simulate("locked_step", run_deck, folder / "locked_step")
        measured = subprocess.run([sys.executable, "-m", "deskew.model", str(folder / "locked_step" / "locked_step.raw"),
                                   "--word", str(word), "--locked-ns", str(RUN_LOCK[0] * 1e9), str(RUN_LOCK[1] * 1e9)],
                                  cwd=ROOT, capture_output=True, text=True)
        if measured.returncode != 0:
            raise BenchError(f"no figures from the short run: {measured.stderr.strip()}")
        transistors = figures(measured.stdout)
        print("\n".join(f"transistor_{line}" if not line.startswith("#") else line
                        for line in measured.stdout.splitlines()))

        ratio, = need(transistors, "the short run", "period_ratio")
        if not 0.98 <= ratio <= 1.02:
            raise BenchError(f"the short run is not locked to one period (ratio {ratio:.4f})")
        gaps = {}
        for direction in ("rise", "fall"):
            model_step, = need(values, "the model", f"step_ps_{direction}")
            transistor_step, = need(transistors, "the short run", f"step_ps_{direction}")
            gaps[direction] = (abs(model_step - transistor_step), model_step, transistor_step)
        worse = max(gaps, key=lambda direction: gaps[direction][0])
        print(f"worse edge: {'rising' if worse == 'rise' else 'falling'} data edge")
        print(f"model_step_ps = {gaps[worse][1]:.4f}")
        print(f"transistor_step_ps = {gaps[worse][2]:.4f}")
        print(f"agreement_ps = {gaps[worse][0]:.4f}")
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_minutes = {child_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
