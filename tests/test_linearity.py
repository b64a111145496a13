# ============================================================================
# test_linearity.py: code sweep DNL, monotonicity and LSB
# ============================================================================

import numpy as np
import pytest

from deskew import linearity
from waveforms import linearity_bench

PS = 1e-12
OPTIONS = ["--start-ns", 100, "--hold-ns", 20, "--settle-ns", 10]


def levels(offset, lsb, code=None, error=0.0):
    result = (offset + lsb * np.arange(16)) * PS
    if code is not None:
        result[code] += error * PS
    return result


# DNL of 0.4 LSB on rising edges and 0.6 LSB on falling edges
RISE = levels(20, 10.0, 8, 4.0)
FALL = levels(15, 9.6, 5, 5.76)


@pytest.mark.parametrize("rise, fall", [(RISE, FALL), (FALL, RISE)], ids=["fall-worse", "rise-worse"])
def test_known_dnl_either_order(tmp_path, figures, rise, fall):
    path = linearity_bench(tmp_path / "sweep.raw", rise, fall)
    status, values, reasons = figures(linearity.main, [path] + OPTIONS)
    assert status == 0 and not reasons
    assert values["dnl_lsb"] == pytest.approx(0.6, abs=1e-3)
    assert values["monotonic"] == 1
    expected = {"rise": 10.0, "fall": 9.6} if rise is RISE else {"rise": 9.6, "fall": 10.0}
    assert values["lsb_ps_rise"] == pytest.approx(expected["rise"], abs=1e-3)
    assert values["lsb_ps_fall"] == pytest.approx(expected["fall"], abs=1e-3)


@pytest.mark.parametrize("broken", ["rise", "fall"])
def test_falling_step_on_one_direction(tmp_path, figures, broken):
    sweeps = {"rise": RISE, "fall": FALL, broken: levels(0, 10.0, 8, 12.0)}
    path = linearity_bench(tmp_path / "sweep.raw", sweeps["rise"], sweeps["fall"])
    values = figures(linearity.main, [path] + OPTIONS)[1]
    assert values["monotonic"] == 0
    assert values[f"monotonic_{broken}"] == 0
    assert values["dnl_lsb"] == pytest.approx(1.2, abs=1e-3)


def test_swapped_lanes(tmp_path, figures):
    path = linearity_bench(tmp_path / "sweep.raw", -RISE, -FALL)
    values = figures(linearity.main, [path] + OPTIONS)[1]
    assert values["lsb_ps_rise"] == pytest.approx(-10.0, abs=1e-3)
    assert values["monotonic"] == 0


def test_lost_edge_voids_the_sweep(tmp_path, figures):
    path = linearity_bench(tmp_path / "sweep.raw", RISE, FALL, drop=[255.5e-9])
    status, values, reasons = figures(linearity.main, [path] + OPTIONS)
    assert status == 0 and not values
    assert "code 7" in reasons["dnl_lsb_rise"]
    assert set(reasons) >= {"dnl_lsb", "monotonic", "lsb_ps_rise", "lsb_ps_fall"}


def test_empty_code_window(tmp_path, figures):
    path = linearity_bench(tmp_path / "sweep.raw", RISE, FALL)
    reasons = figures(linearity.main, [path] + OPTIONS[:-1] + [19])[2]
    assert "code" in reasons["dnl_lsb_rise"]


# ---------------------------------------------------------------- step sigma

def steps_to_levels(steps, offset=20.0):
    return np.concatenate([[offset], offset + np.cumsum(steps)]) * PS


@pytest.mark.parametrize("order", ["rise-worse", "fall-worse"])
def test_step_sigma_either_order(tmp_path, figures, order):
    wide = np.full(15, 10.0)
    wide[[4, 5]] = [14.0, 6.0]        # sigma sqrt(32 / 14)
    narrow = np.full(15, 10.0)
    narrow[[8, 9]] = [13.0, 7.0]      # sigma sqrt(18 / 14)
    rise, fall = (wide, narrow) if order == "rise-worse" else (narrow, wide)
    path = linearity_bench(tmp_path / "sweep.raw", steps_to_levels(rise), steps_to_levels(fall))
    values = figures(linearity.main, [path] + OPTIONS)[1]
    assert values[f"step_sigma_ps_{order.split('-')[0]}"] == pytest.approx(np.sqrt(32 / 14), abs=1e-3)
    assert values["step_sigma_ps"] == pytest.approx(np.sqrt(32 / 14), abs=1e-3)


def test_even_steps_have_no_sigma(tmp_path, figures):
    path = linearity_bench(tmp_path / "sweep.raw", levels(20, 10.0), levels(15, 9.6))
    values = figures(linearity.main, [path] + OPTIONS)[1]
    assert values["step_sigma_ps"] == pytest.approx(0.0, abs=1e-6)


# ---------------------------------------------------------------- read against the lane's input

@pytest.mark.parametrize("latency", [4.3e-9, 4.99e-9, 7.6e-9])
def test_lane_read_against_its_input(tmp_path, figures, latency):
    path = linearity_bench(tmp_path / "sweep.raw", RISE, FALL, latency=latency)
    status, values, reasons = figures(linearity.main, [path] + OPTIONS)
    assert status == 0 and not reasons
    assert values["dnl_lsb"] == pytest.approx(0.6, abs=1e-3)
    assert values["lsb_ps_rise"] == pytest.approx(10.0, abs=1e-3)
    assert values["lsb_ps_fall"] == pytest.approx(9.6, abs=1e-3)
