# ============================================================================
# test_trim.py: word search of the trim on a model of the lock bench
# ============================================================================

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402


def model(step_at_128, ratio=lambda word: 1.0):
    """Step in proportion to t_D = 5 ns / (9 + word/256), as the lock bench gives."""
    calls = []

    def simulate(word):
        calls.append(word)
        return step_at_128 * 9.5 / (9 + word / 256), ratio(word)

    return simulate, calls


def best(runs):
    good = {word: run for word, run in runs.items() if trim.usable(run)}
    return min(good, key=lambda word: abs(good[word][0] - 10))


# ---------------------------------------------------------------- search

@pytest.mark.parametrize("start, step_at_128, word", [(192, 10.2, 176), (128, 9.9, 96), (64, 10.05, 144)])
def test_finds_the_grid_word_nearest_10_ps(start, step_at_128, word):
    simulate, calls = model(step_at_128)
    runs = trim.search(start, simulate)
    assert best(runs) == word
    assert len(calls) <= trim.MOST_RUNS and len(set(calls)) == len(calls)
    assert all(trim.LOWEST <= call <= trim.HIGHEST and call % trim.GRID == 0 for call in calls)


def test_rejected_start_ends_the_search(capsys):
    simulate, calls = model(10.3, ratio=lambda word: 1.049)
    runs = trim.search(128, simulate)
    assert calls == [128] and not trim.usable(runs[128])
    assert "rejected, period ratio 1.0490" in capsys.readouterr().out


def test_rejected_run_is_never_chosen():
    # The word that would be nearest locks at a harmonic and must be passed over.
    simulate, calls = model(10.2, ratio=lambda word: 2.0 if word == 176 else 1.0)
    runs = trim.search(192, simulate)
    assert 176 in calls
    assert best(runs) != 176


@pytest.mark.parametrize("word, expected", [(250, 192), (40, 64), (137, 144), (135, 128)])
def test_grid_and_range(word, expected):
    assert trim.on_grid(word) == expected


def test_prediction_follows_the_stage_delay():
    # 10.5 ps at word 128 needs N_eff 9.975, word 249.6, held at 192
    assert trim.predicted(128, 10.5) == 192
    assert trim.predicted(128, 10.0) == 128
    assert trim.predicted(128, 9.8) == 80


def test_deck_is_cut_at_the_locked_window():
    text = trim.deck(144, "/header.spice", "/netlist.spice")
    assert f"tran 20p {trim.STOP_NS}n 0 20p" in text
    assert ".param word = 144" in text and ".param word4 = 1" in text and ".param word7 = 1" in text
    assert "word.inc" not in text and "$ROOT" not in text
