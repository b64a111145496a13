# ============================================================================
# test_lock.py: lock bench figures on synthetic waveforms
# ============================================================================

import numpy as np
import pytest

from deskew import lock
from waveforms import PERIOD, Direction, lock_bench

PS = 1e-12
RISE = Direction(delay=162 * PS, tau=40e-9, dither=1.0 * PS, supply=(3 * PS, -2 * PS))
FALL = Direction(delay=138 * PS, tau=70e-9, dither=1.6 * PS, supply=(1.5 * PS, -4.5 * PS))

# Settling to 2% from 30% of the final delay takes tau * ln(35), and the
# figure is the first edge after that, so it may read up to one period late.
LOCK_RISE = 40 * np.log(35)
LOCK_FALL = 70 * np.log(35)

# Second-order approaches that start on the first edge after enable and peak 12
# periods later, on an edge
RINGING = Direction(delay=162 * PS, zeta=0.5)
DAMPED = Direction(delay=138 * PS, zeta=0.7)
RINGING_PCT = 100 * np.exp(-np.pi * 0.5 / np.sqrt(1 - 0.5 ** 2))
DAMPED_PCT = 100 * np.exp(-np.pi * 0.7 / np.sqrt(1 - 0.7 ** 2))

LOCKED = ["step_ps", "dither_ps", "edge_noise_ps", "psr_ps", "lock_ns", "overshoot_pct"]
ALWAYS = ["period_ratio", "harmonic_max", "vctrl_p2_mv", "power_mw"]


def within_lock(value, expected):
    return expected <= value <= expected + PERIOD * 1e9 + 0.5


# ---------------------------------------------------------------- known answers

@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_known_figures(tmp_path, figures, binary):
    path = lock_bench(tmp_path / "lock.raw", RISE, FALL, binary=binary)
    status, values, reasons = figures(lock.main, [path, "--word", 128])
    assert status == 0 and not reasons

    assert values["step_ps_rise"] == pytest.approx(10.8, abs=1e-3)
    assert values["step_ps_fall"] == pytest.approx(9.2, abs=1e-3)
    assert values["step_ps"] == pytest.approx(10.8, abs=1e-3)
    assert values["dither_ps_rise"] == pytest.approx(1.0, abs=1e-3)
    assert values["dither_ps"] == pytest.approx(1.6, abs=1e-3)
    assert values["psr_ps_rise"] == pytest.approx(3.0, abs=1e-3)
    assert values["psr_ps"] == pytest.approx(4.5, abs=1e-3)
    assert within_lock(values["lock_ns_rise"], LOCK_RISE)
    assert within_lock(values["lock_ns"], LOCK_FALL)
    # alternation of +-dither/2 has second differences of +-2 dither
    assert values["edge_noise_ps_rise"] == pytest.approx(2 * 1.0 / np.sqrt(6), abs=1e-3)
    assert values["edge_noise_ps"] == pytest.approx(2 * 1.6 / np.sqrt(6), abs=1e-3)
    assert values["period_ratio"] == pytest.approx(1.0, abs=1e-4)
    assert values["harmonic_max"] == pytest.approx(1.0, abs=1e-4)
    assert values["vctrl_p2_mv"] == pytest.approx(0.0, abs=1e-3)
    assert values["power_mw"] == pytest.approx(1.8 * 1.03, abs=1e-4)
    assert values["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)


def test_directions_swapped_give_the_same_worst(tmp_path, figures):
    path = lock_bench(tmp_path / "lock.raw", FALL, RISE)
    status, values, reasons = figures(lock.main, [path, "--word", 128])
    assert values["step_ps_rise"] == pytest.approx(9.2, abs=1e-3)
    assert values["step_ps"] == pytest.approx(10.8, abs=1e-3)
    assert values["dither_ps"] == pytest.approx(1.6, abs=1e-3)
    assert values["psr_ps_rise"] == pytest.approx(4.5, abs=1e-3)
    assert values["psr_ps"] == pytest.approx(4.5, abs=1e-3)
    assert within_lock(values["lock_ns_rise"], LOCK_FALL)
    assert within_lock(values["lock_ns"], LOCK_FALL)


@pytest.mark.parametrize("rise, fall", [(153, 144), (144, 153)])
def test_step_farther_from_target_either_order(tmp_path, figures, rise, fall):
    path = lock_bench(tmp_path / "lock.raw", Direction(delay=rise * PS), Direction(delay=fall * PS))
    values = figures(lock.main, [path, "--word", 128])[1]
    assert values["step_ps"] == pytest.approx(9.6, abs=1e-3)


def test_step_target_option(tmp_path, figures):
    path = lock_bench(tmp_path / "lock.raw", Direction(delay=153 * PS), Direction(delay=144 * PS))
    values = figures(lock.main, [path, "--word", 128, "--target-step-ps", 9.5])[1]
    assert values["step_ps"] == pytest.approx(10.2, abs=1e-3)


def test_swapped_lanes_flip_the_sign(tmp_path, figures):
    path = lock_bench(tmp_path / "lock.raw", RISE, FALL, swap_lanes=True)
    values = figures(lock.main, [path, "--word", 128])[1]
    assert values["step_ps_rise"] == pytest.approx(-10.8, abs=1e-3)
    assert values["step_ps_fall"] == pytest.approx(-9.2, abs=1e-3)
    assert values["step_ps"] == pytest.approx(-10.8, abs=1e-3)


def test_harmonic_lock_reads_two(tmp_path, figures):
    path = lock_bench(tmp_path / "lock.raw", RISE, FALL, tap_delay=2 * PERIOD / 9.5)
    values = figures(lock.main, [path, "--word", 128])[1]
    assert values["period_ratio"] == pytest.approx(2.0, abs=1e-4)


def test_word_sets_the_selected_tap(tmp_path, figures):
    path = lock_bench(tmp_path / "lock.raw", RISE, FALL)
    values = figures(lock.main, [path, "--word", 0])[1]
    assert values["period_ratio"] == pytest.approx(9 / 9.5, abs=1e-4)


@pytest.mark.parametrize("zeta", [(0.5, 0.7), (0.7, 0.5)], ids=["rise-worse", "fall-worse"])
def test_overshoot_of_the_delay_either_order(tmp_path, figures, zeta):
    rise = Direction(delay=162 * PS, zeta=zeta[0])
    fall = Direction(delay=138 * PS, zeta=zeta[1])
    path = lock_bench(tmp_path / "lock.raw", rise, fall)
    values = figures(lock.main, [path, "--word", 128])[1]
    expected = {0.5: RINGING_PCT, 0.7: DAMPED_PCT}
    assert values["overshoot_pct_rise"] == pytest.approx(expected[zeta[0]], abs=1e-3)
    assert values["overshoot_pct_fall"] == pytest.approx(expected[zeta[1]], abs=1e-3)
    assert values["overshoot_pct"] == pytest.approx(RINGING_PCT, abs=1e-3)


def test_overshoot_ignores_vctrl(tmp_path, figures):
    path = lock_bench(tmp_path / "lock.raw", RISE, FALL, zeta=0.3)
    values = figures(lock.main, [path, "--word", 128])[1]
    assert values["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)


def test_overshoot_keeps_its_sign_on_swapped_lanes(tmp_path, figures):
    path = lock_bench(tmp_path / "lock.raw", RINGING, DAMPED, swap_lanes=True)
    values = figures(lock.main, [path, "--word", 128])[1]
    assert values["overshoot_pct"] == pytest.approx(RINGING_PCT, abs=1e-3)


@pytest.mark.parametrize("amplitude", [3e-3, 0.4e-3])
def test_vctrl_period_two(tmp_path, figures, amplitude):
    path = lock_bench(tmp_path / "lock.raw", RISE, FALL, alternation=amplitude)
    values = figures(lock.main, [path, "--word", 128])[1]
    assert values["vctrl_p2_mv"] == pytest.approx(amplitude * 1e3, rel=1e-3)


def test_harmonic_max_takes_the_widest_spacing(tmp_path, figures):
    path = lock_bench(tmp_path / "lock.raw", RISE, FALL, tap_bump=0.3)
    values = figures(lock.main, [path, "--word", 128])[1]
    assert values["harmonic_max"] == pytest.approx(1.3, abs=1e-4)
    assert values["period_ratio"] == pytest.approx(1.0, abs=1e-4)


def test_harmonic_max_at_a_harmonic_lock(tmp_path, figures):
    path = lock_bench(tmp_path / "lock.raw", RISE, FALL, tap_delay=2 * PERIOD / 9.5)
    values = figures(lock.main, [path, "--word", 128])[1]
    assert values["harmonic_max"] == pytest.approx(2.0, abs=1e-4)


# ---------------------------------------------------------------- missing figures

def test_lost_edge_in_locked_window(tmp_path, figures):
    path = lock_bench(tmp_path / "lock.raw", RISE, FALL, drop=[400.5e-9])
    status, values, reasons = figures(lock.main, [path, "--word", 128])
    assert status == 0
    for name in LOCKED:
        assert name not in values and name in reasons
    assert "400.500 ns" in reasons["step_ps_rise"]
    assert all(name in values for name in ALWAYS)


def test_lost_edge_in_supply_window(tmp_path, figures):
    path = lock_bench(tmp_path / "lock.raw", RISE, FALL, drop=[480.5e-9])
    values, reasons = figures(lock.main, [path, "--word", 128])[1:]
    assert set(reasons) == {"psr_ps", "psr_ps_rise", "psr_ps_fall"}
    assert values["step_ps"] == pytest.approx(10.8, abs=1e-3)


def test_glitch_in_locked_window(tmp_path, figures):
    path = lock_bench(tmp_path / "lock.raw", RISE, FALL, glitch=[401.0e-9])
    values, reasons = figures(lock.main, [path, "--word", 128])[1:]
    assert {"step_ps", "dither_ps", "edge_noise_ps", "overshoot_pct"} <= set(reasons)
    assert "step_ps" not in values


def test_lock_never_settles(tmp_path, figures):
    shaky = Direction(delay=150 * PS, dither=8 * PS)
    path = lock_bench(tmp_path / "lock.raw", shaky, Direction())
    values, reasons = figures(lock.main, [path, "--word", 128])[1:]
    assert "lock_ns" in reasons and "lock_ns_rise" in reasons
    assert "still outside the 2% band" in reasons["lock_ns_rise"]
    assert "lock_ns_fall" in values
    assert values["dither_ps"] == pytest.approx(8.0, abs=1e-3)
