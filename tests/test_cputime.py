# ============================================================================
# test_cputime.py: simulator CPU time and its sum over run logs
# ============================================================================

import os
from pathlib import Path

import pytest

from deskew import cputime

TICK = os.sysconf("SC_CLK_TCK")


def stat_line(pid, name, parent, user_ticks, system_ticks):
    # pid (comm) state ppid pgrp session tty tpgid flags minflt cminflt majflt cmajflt utime stime ...
    return f"{pid} ({name}) S {parent} 1 1 0 -1 0 0 0 0 0 {user_ticks} {system_ticks} 0 0 20 0 1 0\n"


@pytest.fixture
def proc(tmp_path):
    """A /proc with python under sh under ngspice, whose name holds a space and a bracket."""
    table = {30: ("python3", 20, 5, 1), 20: ("sh", 10, 1, 1),
             10: ("ngspice", 1, 90 * TICK, 30 * TICK), 11: ("a) b", 1, 1, 1)}
    for pid, (name, parent, user, system) in table.items():
        (tmp_path / str(pid)).mkdir()
        (tmp_path / str(pid) / "stat").write_text(stat_line(pid, name, parent, user, system))
    return tmp_path


# ---------------------------------------------------------------- one simulation

def test_simulator_seconds_walks_up_to_ngspice(proc):
    assert cputime.simulator_seconds(30, proc) == pytest.approx(120.0)


def test_process_name_with_brackets(proc):
    assert cputime.process(11, proc)[:2] == ("a) b", 1)


def test_no_simulator_above(proc):
    with pytest.raises(cputime.CpuError, match="no vvp process"):
        cputime.simulator_seconds(30, proc, name="vvp")


def test_garbled_stat_line(proc):
    (proc / "20" / "stat").write_text("20 (sh) S\n")
    with pytest.raises(cputime.CpuError, match="garbled"):
        cputime.simulator_seconds(30, proc)


# ---------------------------------------------------------------- sum of a run

def run_folder(root, logs):
    for name, text in logs.items():
        folder = root / name
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text("* deck\n")
        (folder / "run.log").write_text(text)
    return root


def test_sum_of_cpu_lines(tmp_path, capsys):
    root = run_folder(tmp_path / "deskew", {"lock/typical": "x\ncpu_minutes = 21.500\n",
                                            "lock/fast_hot": "cpu_minutes = 9.25\ny\n"})
    assert cputime.main(["sum", str(root)]) == 0
    assert "cpu_minutes_total = 30.8" in capsys.readouterr().out


def test_log_without_a_line_counts_its_wall_time(tmp_path, capsys):
    root = run_folder(tmp_path / "deskew", {"lock/typical": "cpu_minutes = 20\n", "cp_block/typical": "z\n"})
    deck = root / "cp_block" / "typical" / "run.sp"
    log = deck.with_name("run.log")
    os.utime(deck, (1000.0, 1000.0))
    os.utime(log, (1000.0 + 6 * 60, 1000.0 + 6 * 60))
    assert cputime.main(["sum", str(root)]) == 0
    out = capsys.readouterr().out
    assert "cpu_minutes_total = 26.0" in out
    assert "wall time stands for CPU time in 1 of 2 runs" in out


def test_limit_is_enforced(tmp_path, capsys):
    root = run_folder(tmp_path / "deskew", {"lock/typical": "cpu_minutes = 181\n"})
    assert cputime.main(["sum", str(root), "--limit", "180"]) == 1
    assert "exceed the limit of 180" in capsys.readouterr().err
    assert cputime.main(["sum", str(root), "--limit", "200"]) == 0


@pytest.mark.parametrize("text, problem", [("cpu_minutes = 1\ncpu_minutes = 2\n", "2 times"),
                                           ("cpu_minutes = -3\n", "negative")])
def test_garbled_log_fails(tmp_path, capsys, text, problem):
    root = run_folder(tmp_path / "deskew", {"lock/typical": text})
    assert cputime.main(["sum", str(root)]) == 2
    assert problem in capsys.readouterr().err


def test_folder_without_logs_fails(tmp_path, capsys):
    assert cputime.main(["sum", str(tmp_path / "absent")]) == 2
    assert "no run.log" in capsys.readouterr().err


def test_log_without_line_or_deck_fails(tmp_path, capsys):
    folder = tmp_path / "deskew" / "lock" / "typical"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("no figures\n")
    assert cputime.main(["sum", str(tmp_path / "deskew")]) == 2
    assert "no run.sp" in capsys.readouterr().err


def test_nested_signoff_log_is_read_through(tmp_path):
    fault = tmp_path / "deskew" / "faults" / "slip"
    (fault / "run" / "spec" / "startup" / "typical").mkdir(parents=True)
    (fault / "run.log").write_text("signoff 1.6c: deskew (models, sky130); logs in run\nFAIL  spec\n")
    inner = fault / "run" / "spec" / "startup" / "typical"
    (inner / "run.sp").write_text("* deck\n")
    (inner / "run.log").write_text("cpu_minutes = 4.5\n")
    rows = cputime.total([tmp_path / "deskew"])
    assert [(Path(log).parent.name, minutes) for log, minutes, _ in rows] == [("typical", 4.5)]


def test_other_log_without_line_or_deck_still_fails(tmp_path):
    folder = tmp_path / "deskew" / "faults" / "slip"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("ngspice-45 done\n")
    with pytest.raises(cputime.CpuError):
        cputime.total([tmp_path / "deskew"])


def test_command_log_is_summed(tmp_path):
    folder = tmp_path / "deskew" / "spec" / "dsm_bench" / "typical"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("failures = 0\ncpu_minutes = 0.25\n")
    rows = cputime.total([tmp_path / "deskew"])
    assert [(Path(log).name, minutes, source) for log, minutes, source in rows] == [("command.log", 0.25, "cpu")]


def test_command_log_without_line_fails(tmp_path):
    folder = tmp_path / "deskew" / "spec" / "dsm_flow" / "typical"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("setup_slack_ns = 0.4\n")
    with pytest.raises(cputime.CpuError, match="no CPU time"):
        cputime.total([tmp_path / "deskew"])
