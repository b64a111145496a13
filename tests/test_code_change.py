# ============================================================================
# test_code_change.py: DOUT edge count and shortest pulse
# ============================================================================

import numpy as np
import pytest

from deskew import code_change
from rawfile import write_raw
from waveforms import code_change_bench

PS = 1e-12


# ---------------------------------------------------------------- known answers

@pytest.mark.parametrize("invert", [False, True], ids=["follows", "inverts"])
def test_clean_lane(tmp_path, figures, invert):
    path = code_change_bench(tmp_path / "change.raw", invert=invert)
    status, values, reasons = figures(code_change.main, [path])
    assert status == 0 and not reasons
    assert values["din_edges"] == 76 and values["dout_edges"] == 76
    assert values["extra_edges"] == 0
    assert values["min_pulse_ps"] == pytest.approx(2500, abs=1e-3)


def test_glitch_is_counted_and_timed(tmp_path, figures):
    path = code_change_bench(tmp_path / "change.raw", glitch=[(101.0e-9, 129 * PS)])
    values = figures(code_change.main, [path])[1]
    assert values["extra_edges"] == 2
    assert values["min_pulse_ps"] == pytest.approx(129, abs=1e-3)


@pytest.mark.parametrize("glitches", [[(101.0e-9, 129 * PS), (141.0e-9, 300 * PS)],
                                      [(101.0e-9, 300 * PS), (141.0e-9, 129 * PS)]])
def test_shortest_of_two_glitches_either_order(tmp_path, figures, glitches):
    path = code_change_bench(tmp_path / "change.raw", glitch=glitches)
    values = figures(code_change.main, [path])[1]
    assert values["extra_edges"] == 4
    assert values["min_pulse_ps"] == pytest.approx(129, abs=1e-3)


def test_lost_pulse_reads_negative(tmp_path, figures):
    path = code_change_bench(tmp_path / "change.raw", drop=[100e-9])
    values = figures(code_change.main, [path])[1]
    assert values["extra_edges"] == -2
    assert values["min_pulse_ps"] == pytest.approx(2500, abs=1e-3)


# ---------------------------------------------------------------- missing figures

def test_run_ending_too_soon(tmp_path, figures):
    path = code_change_bench(tmp_path / "change.raw", quiet=6e-9)
    status, values, reasons = figures(code_change.main, [path])
    assert status == 0 and not values
    assert "under 10 ns before the end" in reasons["extra_edges"]
    assert set(reasons) == {"din_edges", "dout_edges", "extra_edges", "min_pulse_ps"}


def test_no_din_edge(tmp_path, figures):
    time = np.array([0.0, 100e-9])
    path = write_raw(tmp_path / "flat.raw", time, {"v(din)": np.zeros(2), "v(dout)": np.zeros(2),
                                                    "v(vdd_ip)": np.full(2, 1.8)})
    reasons = figures(code_change.main, [path])[2]
    assert reasons["extra_edges"] == "DIN has no edge"


def test_missing_vector_fails(tmp_path, capsys):
    time = np.array([0.0, 100e-9])
    path = write_raw(tmp_path / "nodout.raw", time, {"v(din)": np.zeros(2), "v(vdd_ip)": np.full(2, 1.8)})
    assert code_change.main([str(path)]) == 2
    assert "holds no vector 'dout'" in capsys.readouterr().err


def test_truncated_file_fails(tmp_path, capsys):
    path = code_change_bench(tmp_path / "change.raw")
    path.write_bytes(path.read_bytes()[:-100])
    assert code_change.main([str(path)]) == 2
    assert "truncated" in capsys.readouterr().err
