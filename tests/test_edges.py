# ============================================================================
# test_edges.py: crossings, lane pairing and tap spacing
# ============================================================================

import numpy as np
import pytest

from deskew.edges import Unmeasured, crossings, pair_edges, tap_spacing, window

NS = 1e-9
PS = 1e-12
REF = np.arange(10) * 5 * NS + 0.5 * NS


# ---------------------------------------------------------------- crossings

def test_crossings_interpolate_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * NS
    signal = np.array([0.0, 1.8, 1.8, 0.45, 0.0, 1.2])
    edges = crossings(time, signal, 0.9)
    np.testing.assert_allclose(edges["rise"], [0.5 * NS, 4.75 * NS])
    np.testing.assert_allclose(edges["fall"], [2 * NS + 0.9 / 1.35 * NS])


# ---------------------------------------------------------------- pairing

@pytest.mark.parametrize("delay", [150 * PS, -150 * PS, 1.2 * NS])
def test_pairing_keeps_sign(delay):
    pairs = pair_edges(REF + delay, REF, 1.25 * NS)
    time, found = window(pairs, 10 * NS, 40 * NS, 5 * NS, "test")
    assert len(found) == 6
    np.testing.assert_allclose(found, delay, atol=1e-6 * PS)


def test_lost_reference_edge_leaves_ip_edge_unpaired():
    pairs = pair_edges(REF + 150 * PS, np.delete(REF, 4), 1.25 * NS)
    assert np.isnan(pairs.delay[4])
    assert np.count_nonzero(np.isnan(pairs.delay)) == 1
    with pytest.raises(Unmeasured, match="IP edge at 20.650 ns has no single reference edge"):
        window(pairs, 10 * NS, 40 * NS, 5 * NS, "test")


def test_lost_ip_edge_leaves_stray_reference_edge():
    pairs = pair_edges(np.delete(REF, 4) + 150 * PS, REF, 1.25 * NS)
    np.testing.assert_allclose(pairs.stray, [REF[4]])
    with pytest.raises(Unmeasured, match="reference edge at 20.500 ns has no IP edge"):
        window(pairs, 10 * NS, 40 * NS, 5 * NS, "test")
    window(pairs, 25 * NS, 45 * NS, 5 * NS, "test")


def test_lost_edge_just_before_window_is_caught():
    pairs = pair_edges(np.delete(REF, 2) + 150 * PS, REF, 1.25 * NS)
    with pytest.raises(Unmeasured, match="reference edge at 10.500 ns"):
        window(pairs, 10.6 * NS, 40 * NS, 5 * NS, "test")


def test_extra_ip_edge_makes_pairing_ambiguous():
    ip = np.sort(np.append(REF + 150 * PS, REF[5] + 400 * PS))
    pairs = pair_edges(ip, REF, 1.25 * NS)
    assert np.count_nonzero(np.isnan(pairs.delay)) == 2
    with pytest.raises(Unmeasured, match="has no single reference edge"):
        window(pairs, 10 * NS, 40 * NS, 5 * NS, "test")


def test_edge_lost_on_both_lanes_is_a_spacing_jump():
    pairs = pair_edges(np.delete(REF, 4) + 150 * PS, np.delete(REF, 4), 1.25 * NS)
    with pytest.raises(Unmeasured, match="spacing jumps to 10.000 ns"):
        window(pairs, 10 * NS, 40 * NS, 5 * NS, "test")


def test_empty_window():
    pairs = pair_edges(REF + 150 * PS, REF, 1.25 * NS)
    with pytest.raises(Unmeasured, match="no IP edge"):
        window(pairs, 100 * NS, 110 * NS, 5 * NS, "test")


# ---------------------------------------------------------------- taps

@pytest.mark.parametrize("spacing", [526 * PS, 1052 * PS])
def test_tap_spacing(spacing):
    early = REF + 4.7 * NS
    found = tap_spacing(early, early + spacing, 10 * NS, 40 * NS, 5 * NS)
    np.testing.assert_allclose(found, spacing, atol=1e-6 * PS)


def test_tap_spacing_lost_early_edge():
    early = REF + 4.7 * NS
    with pytest.raises(Unmeasured, match="early-tap edge spacing jumps"):
        tap_spacing(np.delete(early, 4), early + 526 * PS, 10 * NS, 40 * NS, 5 * NS)
