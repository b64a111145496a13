# ============================================================================
# test_figures.py: figure functions on signals of known answer
# ============================================================================

import numpy as np
import pytest

from deskew.edges import Unmeasured
from deskew.figures import (edge_noise, farthest, largest, linearity, overshoot, period_ratio,
                            period_two, settle_time, supply_shift, tap_ratios, window_mean)
from waveforms import second_order

NS = 1e-9


# ---------------------------------------------------------------- worst of two

@pytest.mark.parametrize("values, worst", [
    ((10.3, 9.6), 9.6),
    ((10.8, 9.2), 10.8),
    ((10.1, 10.4), 10.4),
    ((-10.8, -9.2), -10.8),
])
def test_farthest_either_order(values, worst):
    assert farthest(values, 10) == worst
    assert farthest(values[::-1], 10) == worst


@pytest.mark.parametrize("values", [(1.0, 1.6), (253.1, 145.7)])
def test_largest_either_order(values):
    assert largest(values) == largest(values[::-1]) == max(values)


# ---------------------------------------------------------------- relative delay

def test_settle_time_is_first_sample_after_last_excursion():
    time = np.arange(0, 50) * 5 * NS + 100 * NS
    delay = 150 * (1 - 0.7 * np.exp(-(time - 100 * NS) / (40 * NS)))
    # 2% of 150 is reached at 40 ns * ln(35) = 142.2 ns after enable.
    assert settle_time(time, delay, 150, 100 * NS) == pytest.approx(145 * NS)


def test_settle_time_needs_the_band_at_the_end():
    time = np.arange(0, 20) * 5 * NS
    delay = 150 + np.where(np.arange(20) % 2, 4.0, -4.0)
    with pytest.raises(Unmeasured, match="still outside the 2% band"):
        settle_time(time, delay, 150, 0)


def test_supply_shift_takes_either_sign():
    assert supply_shift(np.array([150.5, 146.0, 151.0]), 150.0) == pytest.approx(4.0)


# ---------------------------------------------------------------- loop

@pytest.mark.parametrize("word, ratio", [(128, 1.0), (0, 9 / 9.5), (255, (9 + 255 / 256) / 9.5)])
def test_period_ratio(word, ratio):
    assert period_ratio(np.full(10, 5 * NS / 9.5), word, 5 * NS) == pytest.approx(ratio, rel=1e-12)


def test_window_mean_weights_by_time():
    time = np.array([0.0, 1.0, 1.1, 1.2, 1.3, 10.0])
    values = np.array([1.0, 1.0, 3.0, 3.0, 1.0, 1.0])
    # A trapezoid of height 2 and mean width 0.2 on a base of 1, over 10 units
    assert window_mean(time, values, 0.0, 10.0) == pytest.approx(1 + 2 * 0.2 / 10)
    assert window_mean(time, values, 1.2, 1.25) == pytest.approx(2.5)
    with pytest.raises(Unmeasured, match="does not cover"):
        window_mean(time, values, 0.0, 11.0)


@pytest.mark.parametrize("start, final", [(1.8, 0.9), (0.0, 0.9)])
def test_overshoot_of_second_order_step(start, final):
    time = np.arange(0, 700, 0.25) * NS
    vctrl = second_order(time, start, final, 100 * NS, 0.5, 2 * np.pi / (100 * NS))
    expected = 100 * np.exp(-np.pi * 0.5 / np.sqrt(1 - 0.5 ** 2))
    assert overshoot(time, vctrl, 100 * NS, final, 700 * NS, 1e-3) == pytest.approx(expected, abs=0.01)


def test_overshoot_of_first_order_step_is_zero():
    time = np.arange(0, 700, 0.25) * NS
    vctrl = 0.9 + 0.9 * np.exp(-np.maximum(time - 100 * NS, 0) / (50 * NS))
    assert overshoot(time, vctrl, 100 * NS, 0.9, 700 * NS, 1e-3) == 0


def test_overshoot_needs_travel():
    time = np.arange(0, 700, 0.25) * NS
    with pytest.raises(Unmeasured, match="under 0.001"):
        overshoot(time, np.full(len(time), 0.9), 100 * NS, 0.9005, 700 * NS, 1e-3)


def test_overshoot_with_no_sample_after_enable():
    time = np.arange(0, 50) * NS
    with pytest.raises(Unmeasured, match="no sample"):
        overshoot(time, np.ones(50), 60 * NS, 0.9, 70 * NS, 1e-3)


# ---------------------------------------------------------------- edge noise and period-2 mode

def test_edge_noise_of_alternation_and_of_a_ramp():
    # +-0.25 alternation has second differences of +-1
    assert edge_noise(150 + np.where(np.arange(16) % 2, 0.25, -0.25)) == pytest.approx(1 / np.sqrt(6))
    assert edge_noise(150 + 0.1 * np.arange(16)) == pytest.approx(0.0, abs=1e-12)


def test_edge_noise_of_a_white_noise():
    noise = np.random.default_rng(7).normal(0, 0.2, 20000)
    assert edge_noise(150 + 0.3 * np.arange(20000) + noise) == pytest.approx(0.2, rel=0.02)


def test_edge_noise_needs_three_edges():
    with pytest.raises(Unmeasured, match="2 edges"):
        edge_noise(np.array([150.0, 151.0]))


@pytest.mark.parametrize("phase", [1.0, -1.0])
def test_period_two_reads_the_alternation_alone(phase):
    index = np.arange(16)
    samples = 0.9 + 2e-3 * index + 1e-4 * index ** 2 + phase * 3e-3 * np.where(index % 2, -1.0, 1.0)
    assert period_two(samples) == pytest.approx(3e-3, rel=1e-9)


def test_period_two_of_a_smooth_settling_is_near_zero():
    samples = 0.9 + 0.1 * np.exp(-np.arange(16) / 5.0)
    assert period_two(samples) < 1e-4


def test_period_two_needs_samples():
    with pytest.raises(Unmeasured, match="too few"):
        period_two(np.array([0.9, 0.91, 0.9]))


def test_tap_ratios_are_per_spacing():
    spacing = np.array([1.0, 1.3, 2.0]) * 5 * NS / 9.5
    assert tap_ratios(spacing, 128, 5 * NS) == pytest.approx([1.0, 1.3, 2.0])


# ---------------------------------------------------------------- linearity

def test_linearity_known_dnl():
    levels = 20 + 10 * np.arange(16.0)
    levels[8] += 4
    lsb, dnl, monotonic = linearity(levels)
    assert lsb == pytest.approx(10)
    assert dnl[7] == pytest.approx(0.4) and dnl[8] == pytest.approx(-0.4)
    assert np.max(np.abs(dnl)) == pytest.approx(0.4)
    assert monotonic


def test_linearity_falling_step_is_not_monotonic():
    levels = 10 * np.arange(16.0)
    levels[8] += 12
    lsb, dnl, monotonic = linearity(levels)
    assert not monotonic
    assert np.max(np.abs(dnl)) == pytest.approx(1.2)


def test_linearity_reversed_lanes():
    lsb, dnl, monotonic = linearity(-10 * np.arange(16.0))
    assert lsb == pytest.approx(-10)
    assert not monotonic


def test_linearity_flat_sweep():
    with pytest.raises(Unmeasured, match="same delay"):
        linearity(np.full(16, 150.0))
