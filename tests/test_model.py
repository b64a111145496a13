# ============================================================================
# test_model.py: model edge files and the short whole-circuit run
# ============================================================================

import numpy as np
import pytest

from deskew import model
from deskew.edges import Unmeasured
from waveforms import Direction, lock_bench

PS = 1e-12
PERIOD = 5e-9


def edge_file(path, rise_delay, fall_delay, stop=600e-9, enable=20e-9, settle=0.0, drop_fall=False):
    """Model edge records: the reference lane on the clock, the IP lane later by the delays."""
    lines = ["kind,level,time_ps,vctrl,td_ps"]
    for start in np.arange(2e-9, stop - PERIOD, PERIOD):
        for level, offset, delay in ((1, 0.0, rise_delay), (0, PERIOD / 2, fall_delay)):
            base = start + offset + 4e-9
            late = delay * (1 + settle * np.exp(-max(base - enable, 0) / 50e-9))
            lines.append(f"ref,{level},{base / PS:.4f},0.8,537.0")
            if not (drop_fall and level == 0 and 300e-9 < base < 320e-9):
                lines.append(f"ip,{level},{(base + late) / PS:.4f},0.8,537.0")
        lines.append(f"loop,0,{(start + 5.37e-9) / PS:.4f},0.8,537.0")
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------- model edge file

def test_model_steps_and_loop(tmp_path):
    edges = model.read_edges(edge_file(tmp_path / "edges.csv", 150 * PS, 135 * PS))
    report = model.model_report(edges, 15, 20e-9, (500e-9, 580e-9), PERIOD, 10.0)
    values = dict(line.split(" = ") for line in report.text().splitlines() if not line.startswith("#"))
    assert float(values["step_ps_rise"]) == pytest.approx(10.0, abs=1e-4)
    assert float(values["step_ps_fall"]) == pytest.approx(9.0, abs=1e-4)
    assert float(values["step_ps"]) == pytest.approx(9.0, abs=1e-4)
    assert float(values["dither_ps"]) == pytest.approx(0.0, abs=1e-4)
    assert float(values["td_ps"]) == pytest.approx(537.0)
    assert float(values["vctrl_v"]) == pytest.approx(0.8)


def test_model_lock_time_follows_the_settling(tmp_path):
    edges = model.read_edges(edge_file(tmp_path / "edges.csv", 150 * PS, 150 * PS, settle=0.5))
    report = model.model_report(edges, 15, 20e-9, (500e-9, 580e-9), PERIOD, 10.0)
    values = dict(line.split(" = ") for line in report.text().splitlines() if not line.startswith("#"))
    # 50% above final decays to 2% after 50 ns x ln(25)
    assert float(values["lock_ns"]) == pytest.approx(50 * np.log(25), abs=PERIOD * 1e9)


def test_lost_model_edge_is_reported(tmp_path):
    edges = model.read_edges(edge_file(tmp_path / "edges.csv", 150 * PS, 135 * PS, drop_fall=True))
    report = model.model_report(edges, 15, 20e-9, (300e-9, 380e-9), PERIOD, 10.0)
    assert "# step_ps_fall:" in report.text()
    assert "# step_ps:" in report.text()


@pytest.mark.parametrize("text", [
    "kind,time_ps\nip,1\n",
    "kind,level,time_ps,vctrl,td_ps\nip,1,abc,0.8,537\n",
    "kind,level,time_ps,vctrl,td_ps\nlane,1,10,0.8,537\n",
    "kind,level,time_ps,vctrl,td_ps\nip,1,10\n",
])
def test_unreadable_edge_file_fails(tmp_path, text):
    path = tmp_path / "edges.csv"
    path.write_text(text)
    with pytest.raises(model.EdgeFileError):
        model.read_edges(path)


def test_missing_edge_file_fails(tmp_path):
    with pytest.raises(model.EdgeFileError):
        model.read_edges(tmp_path / "absent.csv")


# ---------------------------------------------------------------- short run

def test_short_run_steps(tmp_path, figures):
    path = lock_bench(tmp_path / "run.raw", Direction(delay=162 * PS), Direction(delay=138 * PS))
    status, values, reasons = figures(model.main, [path, "--word", 128, "--locked-ns", 360, 440])
    assert status == 0 and not reasons
    assert values["step_ps_rise"] == pytest.approx(10.8, abs=1e-3)
    assert values["step_ps_fall"] == pytest.approx(9.2, abs=1e-3)
    # the window's alternating dither leaves a small slope in the fit
    assert values["step_drift_ps_rise"] == pytest.approx(0.0, abs=0.05)
    assert values["period_ratio"] == pytest.approx(1.0, abs=1e-4)


def test_short_run_swapped_lanes_flip_the_sign(tmp_path, figures):
    path = lock_bench(tmp_path / "run.raw", Direction(delay=162 * PS), Direction(delay=138 * PS), swap_lanes=True)
    values = figures(model.main, [path, "--word", 128, "--locked-ns", 360, 440])[1]
    assert values["step_ps_rise"] == pytest.approx(-10.8, abs=1e-3)


def test_short_run_truncated_raw_fails(tmp_path, figures):
    path = lock_bench(tmp_path / "run.raw", Direction(delay=162 * PS), Direction(delay=138 * PS))
    path.write_bytes(path.read_bytes()[:-1000])
    status = figures(model.main, [path, "--word", 128, "--locked-ns", 360, 440])[0]
    assert status != 0
