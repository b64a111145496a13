# ============================================================================
# test_inl.py: stage steps of mismatched lanes and the model's INL
# ============================================================================

import numpy as np
import pytest

from deskew import inl
from deskew.edges import Unmeasured
from waveforms import logic

PERIOD = 5e-9
FIRST = 18.5e-9


def sweep(steps_rise, steps_fall, latency=4e-9, vdd=1.8):
    """Data clock and a lane whose code c adds the first c steps."""
    rise = FIRST + PERIOD * np.arange(-3, 17)
    fall = rise + PERIOD / 2
    code = np.clip(np.arange(-3, 17), 0, 15)
    out_rise = rise + latency + np.concatenate([[0], np.cumsum(steps_rise)])[code]
    out_fall = fall + latency + np.concatenate([[0], np.cumsum(steps_fall)])[code]
    din_t, din_v = logic(rise, fall, vdd)
    out_t, out_v = logic(out_rise, out_fall, vdd)
    grid = np.unique(np.concatenate([din_t, out_t, [110e-9]]))
    return grid, np.interp(grid, din_t, din_v), np.interp(grid, out_t, out_v)


def test_code_delays_give_the_steps():
    steps_rise = np.linspace(9e-12, 11e-12, 15)
    steps_fall = np.full(15, 10e-12)
    time, din, out = sweep(steps_rise, steps_fall)
    delays = inl.code_delays(time, din, out, 0.9, FIRST, PERIOD)
    assert np.diff(delays["rise"]) == pytest.approx(steps_rise, abs=1e-16)
    assert np.diff(delays["fall"]) == pytest.approx(steps_fall, abs=1e-16)
    assert delays["rise"][0] == pytest.approx(4e-9)


def test_missing_lane_edge_fails():
    time, din, out = sweep(np.full(15, 10e-12), np.full(15, 10e-12))
    out[time > 80e-9] = 0.0
    with pytest.raises(Unmeasured):
        inl.code_delays(time, din, out, 0.9, FIRST, PERIOD)


def test_spread_leaves_out_the_lane_gain():
    pattern = np.tile([0.98, 1.02], 8)[:15]
    steps = {"rise": np.vstack([10e-12 * pattern, 11e-12 * pattern]),
             "fall": np.vstack([10e-12 * (2 - pattern), 9e-12 * (2 - pattern)])}
    sigma, correlation = inl.stage_spread(steps)
    for direction, shape in (("rise", pattern), ("fall", 2 - pattern)):
        expected = np.std(np.concatenate([shape / shape.mean() - 1] * 2), ddof=1)
        assert sigma[direction] == pytest.approx(expected)
    assert correlation == pytest.approx(-1.0)


def test_non_monotonic_stage_fails():
    steps = np.full((2, 15), 10e-12)
    steps[1, 4] = -1e-12
    with pytest.raises(Unmeasured):
        inl.stage_spread({"rise": steps, "fall": np.full((2, 15), 10e-12)})


def test_draws_repeat_with_the_seed():
    first = inl.draw_errors({"rise": 0.04, "fall": 0.05}, 0.6, 2000, 2)
    again = inl.draw_errors({"rise": 0.04, "fall": 0.05}, 0.6, 2000, 2)
    assert first.shape == (2000, 30)
    assert np.array_equal(first, again)
    assert np.std(first[:, :15]) == pytest.approx(0.04, rel=0.05)
    assert np.corrcoef(first[:, :15].ravel(), first[:, 15:].ravel())[0, 1] == pytest.approx(0.6, abs=0.03)


def test_endpoint_inl():
    assert inl.endpoint_inl(10e-12 * np.arange(16)) == pytest.approx(0.0, abs=1e-12)
    bowed = 10e-12 * np.arange(16)
    bowed[8] += 3e-12
    assert inl.endpoint_inl(bowed) == pytest.approx(0.3)


def test_model_delay_file(tmp_path):
    path = tmp_path / "delays.csv"
    rows = ["sample,code,level,delay_ps"]
    rows += [f"{s},{c},{level},{4000 + 10 * c}" for s in range(2) for c in range(16) for level in (1, 0)]
    path.write_text("\n".join(rows) + "\n")
    delays = inl.read_model_delays(path, 2)
    assert delays["rise"].shape == (2, 16)
    path.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(Unmeasured):
        inl.read_model_delays(path, 2)
