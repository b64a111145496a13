# ============================================================================
# test_jitter.py: noise integrals, edge shapes and checks of the jitter bench
# ============================================================================

import os
import stat
import sys

import numpy as np
import pytest

from conftest import ROOT
from deskew import jitter
from deskew.edges import Unmeasured

sys.path.insert(0, str(ROOT / "benches"))
import jitter as bench  # noqa: E402

VDD  = 1.8
STEP = 1e-12


def ramps(edges, stop=12e-9, low=0.0, high=VDD):
    """Piecewise-linear signal sampled every ps: edges are (start time, slew V/s), alternating."""
    time = np.arange(0.0, stop, STEP)
    signal = np.full(len(time), low)
    level = low
    for begin, slew in edges:
        target = high if level == low else low
        ramp = np.clip(level + np.sign(target - level) * slew * (time - begin), min(low, high), max(low, high))
        signal = np.where(time >= begin, ramp, signal)
        level = target
    return time, signal


# ---------------------------------------------------------------- spectra

def write_spectrum(path, frequency, density):
    path.write_text("".join(f" {f:.8e}  {d:.8e} \n" for f, d in zip(frequency, density)))
    return path


def test_read_spectrum(tmp_path):
    frequency = np.geomspace(1e7, 1e8, 21)
    path = write_spectrum(tmp_path / "s.txt", frequency, 1e-9 * np.ones(21))
    read_frequency, density = jitter.read_spectrum(path)
    assert read_frequency == pytest.approx(frequency) and density == pytest.approx(1e-9)


@pytest.mark.parametrize("text, problem", [
    (" 1e7 2e-9\n 2e7 abc\n", "not a number"),
    (" 1e7 2e-9 3\n 2e7 2e-9 3\n", "3 columns"),
    (" 1e7 2e-9\n", "1 points"),
    ("", "0 points"),
    (" 1e7 2e-9\n 2e7 -1e-9\n", "negative"),
    (" 1e7 2e-9\n 2e7 nan\n", "negative or not finite"),
    (" 2e7 2e-9\n 1e7 2e-9\n", "do not rise"),
])
def test_garbled_spectrum_fails(tmp_path, text, problem):
    path = tmp_path / "s.txt"
    path.write_text(text)
    with pytest.raises(jitter.JitterError, match=problem):
        jitter.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(jitter.JitterError, match="cannot be read"):
        jitter.read_spectrum(tmp_path / "none.txt")


# ---------------------------------------------------------------- integrals

FREQUENCY = np.geomspace(1e6, 1e12, 121)


def test_band_power_white():
    assert jitter.band_power(FREQUENCY, np.full(121, 4e-18), 1e7, 1e8) == pytest.approx(4e-18 * 9e7, rel=1e-9)


@pytest.mark.parametrize("slope", [-1, -2])
def test_band_power_power_law(slope):
    psd = 1e-10 * FREQUENCY ** slope
    exact = 1e-10 * (np.log(10) if slope == -1 else 1 / 1e7 - 1 / 1e8)
    assert jitter.band_power(FREQUENCY, psd, 1e7, 1e8) == pytest.approx(exact, rel=1e-9)


def test_band_outside_the_spectrum_fails():
    with pytest.raises(jitter.JitterError, match="covers"):
        jitter.band_power(FREQUENCY, np.ones(121), 1e5, 1e8)


@pytest.mark.parametrize("duration", [0.2e-9, 0.4e-9])
def test_window_of_a_white_current(duration):
    # The charge of a white current over T has variance S T / 2.
    variance = jitter.window_power(FREQUENCY, np.full(121, 1e-23), duration, 1e6, 1e12)
    assert variance == pytest.approx(1e-23 * duration / 2, rel=0.01)


def test_cell_sigma_of_a_white_current():
    sigma = jitter.cell_sigma(FREQUENCY, np.full(121, 4e-12), 150e-6, 0.3e-9)
    assert sigma == pytest.approx(np.sqrt(16e-24 * 0.3e-9 / 2) / 150e-6, rel=0.01)


def test_cell_sigma_needs_a_current():
    with pytest.raises(jitter.JitterError, match="current"):
        jitter.cell_sigma(FREQUENCY, np.full(121, 4e-12), 0.0, 0.3e-9)


def test_bias_sigma_band():
    # 1e-7 ns/sqrt(Hz) from 10 to 100 MHz is 0.949 ps.
    sigma = jitter.bias_sigma(FREQUENCY, np.full(121, 1e-16))
    assert sigma == pytest.approx(1e-16 * np.sqrt(9e7), rel=1e-9)


# ---------------------------------------------------------------- stages and line

@pytest.mark.parametrize("rise, fall", [(300e-15, 400e-15), (400e-15, 300e-15)])
def test_line_jitter_counts_each_cell_direction(rise, fall):
    bias = {"rise": 500e-15, "fall": 100e-15}
    line = jitter.line_jitter({"rise": rise, "fall": fall}, bias)
    stage_rise = np.sqrt(7 * rise ** 2 + 8 * fall ** 2)
    stage_fall = np.sqrt(8 * rise ** 2 + 7 * fall ** 2)
    assert line["rise"] == pytest.approx((np.hypot(stage_rise, 500e-15), stage_rise, 500e-15))
    assert line["fall"] == pytest.approx((np.hypot(stage_fall, 100e-15), stage_fall, 100e-15))


@pytest.mark.parametrize("rise, fall, expected", [(2.0, 1.0, "rise"), (1.0, 2.0, "fall"), (1.0, 1.0, "rise")])
def test_worse_direction_either_order(rise, fall, expected):
    assert jitter.worse({"rise": (rise, 0, 0), "fall": (fall, 0, 0)}) == expected


def test_tap_spacing():
    time, first = ramps([(1e-9 - 0.25e-9, 3.6e9)])
    _, last = ramps([(3e-9 - 0.25e-9, 3.6e9)])
    assert jitter.tap_spacing(time, first, last, VDD / 2, 4) == pytest.approx(0.5e-9, abs=1e-15)


def test_tap_spacing_without_the_last_tap():
    time, first = ramps([(1e-9, 3.6e9)])
    with pytest.raises(Unmeasured, match="never crosses"):
        jitter.tap_spacing(time, first, np.zeros(len(time)), VDD / 2, 4)


def pulse(rise, fall, slew=36e9):
    """A pulse whose edges cross VDD/2 at the given times."""
    half = VDD / 2 / slew
    return ramps([(rise - half, slew), (fall - half, slew)])


@pytest.mark.parametrize("rise, fall", [(4.0e-9, 4.1e-9), (4.1e-9, 4.0e-9)])
def test_line_delays_either_order(rise, fall):
    time, din = pulse(0.2e-9, 1.7e-9)
    _, out = pulse(0.2e-9 + rise, 1.7e-9 + fall)
    delays = jitter.line_delays(time, din, out, VDD / 2)
    assert delays["rise"] == pytest.approx(rise, abs=1e-15)
    assert delays["fall"] == pytest.approx(fall, abs=1e-15)


def test_inverted_line_fails():
    time, din = pulse(0.2e-9, 1.7e-9)
    _, out = pulse(0.2e-9 + 4e-9, 1.7e-9 + 4e-9)
    with pytest.raises(Unmeasured, match="inverts"):
        jitter.line_delays(time, din, VDD - out, VDD / 2)


def test_lost_output_edge_fails():
    time, din = pulse(0.2e-9, 1.7e-9)
    _, out = ramps([(4e-9, 36e9)])
    with pytest.raises(Unmeasured, match="0 output fall"):
        jitter.line_delays(time, din, out, VDD / 2)


@pytest.mark.parametrize("rise_slew, fall_slew", [(2e9, 4e9), (4e9, 2e9)])
def test_cell_edges_either_order(rise_slew, fall_slew):
    threshold = 0.8
    time, cell_out = ramps([(2e-9, rise_slew), (6e-9, fall_slew)])
    # The input falls through 1.8 to 0 V over 1 ns from 1.9 ns, and rises from 5.9 ns.
    _, cell_in = ramps([(1.9e-9, 1.8e9), (5.9e-9, 1.8e9)], low=VDD, high=0.0)
    edges = jitter.cell_edges(time, cell_in, cell_out, threshold, VDD)

    rise_at = 2e-9 + threshold / rise_slew
    fall_at = 6e-9 + (VDD - threshold) / fall_slew
    assert edges["rise"].slew == pytest.approx(rise_slew, rel=1e-6)
    assert edges["fall"].slew == pytest.approx(fall_slew, rel=1e-6)
    assert edges["rise"].start == pytest.approx(0.0) and edges["fall"].start == pytest.approx(VDD)
    assert edges["rise"].duration == pytest.approx(threshold / rise_slew, rel=1e-6)
    assert edges["fall"].duration == pytest.approx((VDD - threshold) / fall_slew, rel=1e-6)
    assert edges["rise"].level_in == pytest.approx(max(VDD - 1.8e9 * (rise_at - 1.9e-9), 0), abs=1e-6)
    assert edges["fall"].level_in == pytest.approx(min(1.8e9 * (fall_at - 5.9e-9), VDD), abs=1e-6)


def test_cell_that_never_falls_fails():
    time, cell_out = ramps([(2e-9, 3e9)])
    with pytest.raises(Unmeasured, match="0 times on fall"):
        jitter.cell_edges(time, np.zeros(len(time)), cell_out, 0.8, VDD)


# ---------------------------------------------------------------- poly resistors

NETLIST = """* two levels
.subckt top A B VSS
XR1 A B VSS sky130_fd_pr__res_high_po W=0.69
+ L=25.6 mult=1 m=1
Xchild A VSS child
M1 A B VSS VSS nmos
.ends
.subckt child P VSS
XRX P VSS VSS sky130_fd_pr__res_xhigh_po W=0.35 L=10 mult=1 m=1
XR2 P VSS VSS sky130_fd_pr__res_high_po W=0.69 L=25.6 mult=1 m=1
.ends
"""


def test_resistors_through_the_hierarchy():
    found = jitter.resistors(NETLIST, {"xt": "top"})
    assert [resistor.path for resistor in found] == ["xt.xr1", "xt.xchild.xrx", "xt.xchild.xr2"]
    assert found[0] == jitter.Resistor("xt.xr1", "sky130_fd_pr__res_high_po", "0.69", "25.6")
    assert [kind.path for kind in jitter.kinds(found)] == ["xt.xr1", "xt.xchild.xrx"]


def test_unknown_subcircuit_fails():
    with pytest.raises(jitter.JitterError, match="no .subckt nothere"):
        jitter.resistors(NETLIST, {"xt": "nothere"})


def test_check_deck_names_each_kind():
    netlist, control = jitter.check_deck(jitter.kinds(jitter.resistors(NETLIST, {"xt": "top"})), 10e-12)
    assert "Xr2 far2 node2 0 sky130_fd_pr__res_xhigh_po W=0.35 L=10" in netlist
    assert 'echo "resistor_2 = $&total"' in control


def test_kt_over_c():
    # 64.4 uV on 1 pF at 27 C
    assert jitter.kt_over_c(27, 1e-12) == pytest.approx(64.37e-6, rel=1e-3)


KINDS = jitter.kinds(jitter.resistors(NETLIST, {"xt": "top"}))


def test_resistor_check_passes_kt_over_c():
    expected = jitter.kt_over_c(-40, 10e-12)
    ratios = jitter.check_resistors({"resistor_1": expected, "resistor_2": 0.98 * expected}, KINDS, -40, 10e-12)
    assert ratios == pytest.approx([1.0, 0.98])


@pytest.mark.parametrize("second, problem", [(0.0, "missing or wrong"), (0.5, "missing or wrong"),
                                             (2.0, "missing or wrong"), (None, "no noise figure")])
def test_silent_or_wrong_resistor_fails(second, problem):
    expected = jitter.kt_over_c(27, 10e-12)
    totals = {"resistor_1": expected}
    if second is not None:
        totals["resistor_2"] = second * expected
    with pytest.raises(jitter.JitterError, match=problem):
        jitter.check_resistors(totals, KINDS, 27, 10e-12)


def test_contributions_of_every_resistor():
    found = jitter.resistors(NETLIST, {"xt": "top"})
    summary = {"onoise_total_r.xt.xr1.rbody": 1e-4, "onoise_total_r.xt.xchild.xrx.rbody": 2e-5,
               "onoise_total_r.xt.xchild.xr2.rhead": 1e-6}
    jitter.check_contributions(summary, found)

    summary["onoise_total_r.xt.xchild.xr2.rhead"] = 0.0
    with pytest.raises(jitter.JitterError, match="xt.xchild.xr2 adds no noise"):
        jitter.check_contributions(summary, found)


def test_resistor_absent_from_the_summary_fails():
    # ngspice prints nan for a broken device, which is no number.
    summary = jitter.values("onoise_total_r.xt.xr1.rbody = 1e-4\n"
                            "onoise_total_r.xt.xchild.xrx.rbody = nan\n"
                            "onoise_total_r.xt.xchild.xr2.rbody = 1e-4\n")
    with pytest.raises(jitter.JitterError, match="lists no part of xt.xchild.xrx"):
        jitter.check_contributions(summary, jitter.resistors(NETLIST, {"xt": "top"}))


def test_values():
    found = jitter.values("v(vbn) = 1.035878e+00\nNote: x = y\n  i(vyr) = -2.2e-04 \nnoise = 3\n")
    assert found == {"v(vbn)": 1.035878, "i(vyr)": -2.2e-4, "noise": 3.0}


# ---------------------------------------------------------------- control voltage search

def model(gain, slow_below=None):
    """Stage delay of a bias that gives 1 / t_D = gain (VCTRL - 0.55 V), slightly bent."""
    calls = []

    def simulate(vctrl):
        calls.append(vctrl)
        if slow_below is not None and vctrl < slow_below:
            return None, {"vbn": 0.0, "vbp": 0.0}
        rate = gain * (vctrl - 0.55) * (1 + 0.3 * (vctrl - 0.8) ** 2)
        return 1 / rate, {"vbn": vctrl, "vbp": 1.8 - vctrl}

    return simulate, calls


# Locked at about 0.80 V, 0.66 V and 1.0 V; the last starts with a run too slow
# for the fifth tap at 0.8 V.
@pytest.mark.parametrize("gain, slow_below", [(7.45e9, None), (16.9e9, None), (4.14e9, 0.85)])
def test_search_finds_the_locked_delay(gain, slow_below):
    simulate, calls = model(gain, slow_below)
    target = 5e-9 / (9 + 80 / 256)
    vctrl, delay, values = bench.search(simulate, target, VDD)
    assert abs(delay / target - 1) < bench.TOLERANCE
    assert values == {"vbn": vctrl, "vbp": 1.8 - vctrl} and vctrl == calls[-1]
    assert len(calls) <= bench.MOST_RUNS


def test_search_that_never_settles_fails():
    with pytest.raises(bench.BenchError, match="no control voltage"):
        bench.search(lambda vctrl: (None, {}), 0.5e-9, VDD)


# ---------------------------------------------------------------- simulator runs

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints FAKE_LOG, writes FAKE_OUTPUT and exits with FAKE_STATUS."""
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text('#!/bin/sh\nprintf "%s\\n" "$FAKE_LOG"\n'
                      '[ -z "$FAKE_OUTPUT" ] || touch "$FAKE_OUTPUT"\nexit "${FAKE_STATUS:-0}"\n')
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    return bench.Simulator("header.spice", "cells.spice", folder, VDD)


def test_clean_run_returns_its_log(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_LOG", "v(trip) = 8.1e-01")
    monkeypatch.setenv("FAKE_OUTPUT", "edges.raw")
    log = fake_ngspice.run("edges", "* t\n.end\n", ["edges.raw"])
    assert jitter.values(log) == {"v(trip)": 0.81}


@pytest.mark.parametrize("log, status, output, problem", [
    ("Error: Noise simulation is not (yet) supported with 'option KLU'.", 0, "x.raw", "option KLU"),
    ("Note: Transient op started", 0, "x.raw", "Transient op"),
    ("all fine", 1, "x.raw", "exit status 1"),
    ("all fine", 0, "", "wrote no x.raw"),
])
def test_failed_run_fails(fake_ngspice, monkeypatch, log, status, output, problem):
    monkeypatch.setenv("FAKE_LOG", log)
    monkeypatch.setenv("FAKE_STATUS", str(status))
    monkeypatch.setenv("FAKE_OUTPUT", output)
    with pytest.raises(bench.BenchError, match=problem):
        fake_ngspice.run("noise", "* t\n.end\n", ["x.raw"])


def test_deck_order_and_parameters(fake_ngspice):
    text = fake_ngspice.deck(["* title", "R1 a 0 {vctrl}", ".end"], {"vctrl": np.float64(0.8)})
    lines = text.splitlines()
    assert lines[0] == "* title" and lines[1] == ".include header.spice"
    assert ".param vctrl = 0.8" in lines and lines[-1] == ".end"


def test_outside_signoff_fails_with_one_cpu_line(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out.count("cpu_minutes = ") == 1 and "SIGNOFF_DIR" in captured.err
