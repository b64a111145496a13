# ============================================================================
# test_held.py: step and supply shift of two lanes on a held bias
# ============================================================================

import pytest

from deskew import held
from waveforms import HELD_FLAT, HELD_PERIOD, HELD_RIPPLE, held_bench

PS = 1e-12
WINDOWS = ["--data-period-ns", HELD_PERIOD * 1e9,
           "--flat-ns", HELD_FLAT[0] * 1e9, HELD_FLAT[1] * 1e9,
           "--ripple-ns", HELD_RIPPLE[0] * 1e9, HELD_RIPPLE[1] * 1e9]


def test_known_figures(tmp_path, figures):
    path = held_bench(tmp_path / "held.raw", 153 * PS, 147 * PS,
                      rise_shifts=[(251e-9, 3 * PS), (120e-9, 9 * PS)], fall_shifts=[(330e-9, -5 * PS)])
    status, values, reasons = figures(held.main, [path, *WINDOWS])
    assert status == 0 and not reasons
    assert values["step_ps_rise"] == pytest.approx(10.2, abs=1e-3)
    assert values["step_ps_fall"] == pytest.approx(9.8, abs=1e-3)
    assert values["step_ps"] == pytest.approx(10.2, abs=1e-3)
    # the 9 ps shift at 120 ns lies before the flat window and counts nowhere
    assert values["supply_ps_rise"] == pytest.approx(3.0, abs=1e-3)
    assert values["supply_ps_fall"] == pytest.approx(5.0, abs=1e-3)
    assert values["supply_ps"] == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("rise, fall", [(153, 144), (144, 153)])
def test_worse_of_either_order(tmp_path, figures, rise, fall):
    path = held_bench(tmp_path / "held.raw", rise * PS, fall * PS,
                      rise_shifts=[(260e-9, rise / 50 * PS)], fall_shifts=[(300e-9, -fall / 50 * PS)])
    values = figures(held.main, [path, *WINDOWS])[1]
    assert values["step_ps"] == pytest.approx(9.6, abs=1e-3)
    assert values["supply_ps"] == pytest.approx(153 / 50, abs=1e-3)


def test_lost_edge_leaves_no_supply_figure(tmp_path, figures):
    path = held_bench(tmp_path / "held.raw", 150 * PS, 150 * PS, drop=[301e-9])
    status, values, reasons = figures(held.main, [path, *WINDOWS])
    assert "supply_ps" not in values and "supply_ps" in reasons
    assert values["step_ps"] == pytest.approx(10.0, abs=1e-3)


def test_missing_vector_fails(tmp_path, figures):
    path = held_bench(tmp_path / "held.raw", 150 * PS, 150 * PS)
    data = path.read_bytes().replace(b"v(dout_ref)", b"v(dout_xxx)")
    path.write_bytes(data)
    status, values, reasons = figures(held.main, [path, *WINDOWS])
    assert status == 2 and not values


def test_windows_in_order():
    with pytest.raises(SystemExit):
        held.options(["x.raw", "--data-period-ns", "5.4", "--flat-ns", "150", "200",
                      "--ripple-ns", "190", "400"])


def test_no_ripple_window_gives_the_step_alone(tmp_path, figures):
    path = held_bench(tmp_path / "held.raw", 153 * PS, 147 * PS)
    status, values, reasons = figures(held.main, [path, *WINDOWS[:5]])
    assert status == 0 and not reasons
    assert set(values) == {"step_ps", "step_ps_rise", "step_ps_fall"}
