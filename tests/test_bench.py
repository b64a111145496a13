# ============================================================================
# test_bench.py: decks of the command benches
# ============================================================================

import pytest

from deskew import bench


def test_deck_writes_out_project_includes():
    text = bench.deck(bench.ROOT / "benches" / "locked_step.sp", "/run/header.spice", "/run/cells.spice",
                      [("v_start", "0.79")])
    lines = text.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "$ROOT" not in text
    assert f'sim_args=["{bench.ROOT}/build/rtl/dsm.vvp"]' in text
    assert ".param v_start = 0.79" in lines
    assert not any(line.lower().startswith(".include $root") for line in lines)


def test_deck_needs_one_parameter_line():
    with pytest.raises(bench.BenchError):
        bench.deck(bench.ROOT / "benches" / "locked_step.sp", "h", "n", [("t_absent", "1")])


def test_figures_read_name_value_lines():
    text = "step_ps = 10.25\nnote: 3 runs\nratio   =  -1e-3\nlabel = rising\n"
    assert bench.figures(text) == {"step_ps": 10.25, "ratio": -1e-3}


def test_missing_figure_is_named():
    with pytest.raises(bench.BenchError, match="td_ps"):
        bench.need({"step_ps": 1.0}, "vernier_block", "step_ps", "td_ps")
