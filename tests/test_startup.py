# ============================================================================
# test_startup.py: start-up bench period ratio
# ============================================================================

import pytest

from deskew import startup
from waveforms import PERIOD, startup_bench


@pytest.mark.parametrize("harmonic, ratio", [(1, 1.0), (2, 2.0)])
def test_period_ratio(tmp_path, figures, harmonic, ratio):
    path = startup_bench(tmp_path / "startup.raw", harmonic * PERIOD / 9.5)
    status, values, reasons = figures(startup.main, [path, "--word", 128])
    assert status == 0 and not reasons
    assert values == {"period_ratio": pytest.approx(ratio, abs=1e-4)}


def test_word_is_required(tmp_path):
    path = startup_bench(tmp_path / "startup.raw", PERIOD / 9.5)
    with pytest.raises(SystemExit):
        startup.main([str(path)])


def test_window_past_the_end(tmp_path, figures):
    path = startup_bench(tmp_path / "startup.raw", PERIOD / 9.5)
    status, values, reasons = figures(startup.main, [path, "--word", 128, "--locked-ns", 800, 900])
    assert status == 0 and not values
    assert "no late-tap edge" in reasons["period_ratio"]


def test_supply_starting_at_zero_needs_vnom(tmp_path, figures, capsys):
    path = startup_bench(tmp_path / "startup.raw", PERIOD / 9.5, supply=0.0)
    assert startup.main([str(path), "--word", "128"]) == 2
    assert "vdd_ip starts at 0 V" in capsys.readouterr().err
    values = figures(startup.main, [path, "--word", 128, "--vnom", 1.8])[1]
    assert values["period_ratio"] == pytest.approx(1.0, abs=1e-4)


# ---------------------------------------------------------------- word from the bench include

def test_word_file_gives_the_word(tmp_path, figures):
    include = tmp_path / "word.inc"
    include.write_text("* word\n.param word  = 64\n.param word7 = 0\n")
    path = startup_bench(tmp_path / "startup.raw", PERIOD / (9 + 64 / 256))
    status, values, reasons = figures(startup.main, [path, "--word-file", include])
    assert status == 0 and not reasons
    assert values["period_ratio"] == pytest.approx(1.0, abs=1e-4)
    status, values, reasons = figures(startup.main, [path, "--word", 192])
    assert values["period_ratio"] == pytest.approx((9 + 192 / 256) / (9 + 64 / 256), abs=1e-4)


@pytest.mark.parametrize("text", ["* no word here\n", ".param word = 64\n.param word = 80\n",
                                  ".param word = 300\n", ".param word = 6.5\n"])
def test_bad_word_file_fails(tmp_path, text):
    include = tmp_path / "word.inc"
    include.write_text(text)
    path = startup_bench(tmp_path / "startup.raw", PERIOD / 9.5)
    with pytest.raises(SystemExit):
        startup.main([str(path), "--word-file", str(include)])


def test_missing_word_file_fails(tmp_path):
    path = startup_bench(tmp_path / "startup.raw", PERIOD / 9.5)
    with pytest.raises(SystemExit):
        startup.main([str(path), "--word-file", str(tmp_path / "absent.inc")])


def test_word_and_word_file_exclude_each_other(tmp_path):
    include = tmp_path / "word.inc"
    include.write_text(".param word = 64\n")
    path = startup_bench(tmp_path / "startup.raw", PERIOD / 9.5)
    with pytest.raises(SystemExit):
        startup.main([str(path), "--word", "64", "--word-file", str(include)])
