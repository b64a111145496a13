# ============================================================================
# test_raw.py: raw file reader against written and ngspice files
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from deskew.edges import crossings, pair_edges, window
from deskew.raw import RawError, read_raw
from rawfile import write_raw

ROOT = Path(__file__).resolve().parents[1]
TIME = np.linspace(0, 10e-9, 41)
VECTORS = {"v(Dout_IP)": np.sin(TIME * 1e9), "i(i_ip)": np.cos(TIME * 1e9) * 1e-3, "tap9": TIME * 1e8}


@pytest.fixture(params=[True, False], ids=["binary", "ascii"])
def written(request, tmp_path):
    return write_raw(tmp_path / "small.raw", TIME, VECTORS, binary=request.param)


# ---------------------------------------------------------------- reading

def test_round_trip(written):
    time, vectors = read_raw(written)
    assert list(vectors) == ["time", "v(dout_ip)", "i(i_ip)", "tap9"]
    np.testing.assert_allclose(time, TIME, rtol=1e-15)
    np.testing.assert_allclose(vectors["v(dout_ip)"], VECTORS["v(Dout_IP)"], rtol=1e-15)


def test_requested_names_find_wrapped_vectors(written):
    time, vectors = read_raw(written, ["DOUT_IP", "i_ip", "tap9"])
    assert list(vectors) == ["dout_ip", "i_ip", "tap9"]
    np.testing.assert_allclose(vectors["i_ip"], VECTORS["i(i_ip)"], rtol=1e-15)


def test_absent_vector_fails(written):
    with pytest.raises(RawError, match=r"small\.raw: holds no vector 'vctrl'"):
        read_raw(written, ["tap9", "vctrl"])


# ---------------------------------------------------------------- ngspice files

@pytest.fixture(scope="module")
def ngspice_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    shutil.copy(ROOT / "tests" / "cases" / "two_pulses.sp", folder)
    result = subprocess.run(["ngspice", "-b", "two_pulses.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "two_pulses_binary.raw", folder / "two_pulses_ascii.raw"


def lane_delays(path, ip, ref):
    time, vectors = read_raw(path, [ip, ref, "vdd_ip"])
    level = vectors["vdd_ip"][0] / 2
    lanes = crossings(time, vectors[ip], level), crossings(time, vectors[ref], level)
    return {direction: window(pair_edges(lanes[0][direction], lanes[1][direction], 1.25e-9),
                              5e-9, 55e-9, 5e-9, "test")[1]
            for direction in ("rise", "fall")}


def test_ngspice_binary_and_ascii_agree(ngspice_files):
    binary_time, binary = read_raw(ngspice_files[0])
    ascii_time, text = read_raw(ngspice_files[1])
    assert list(binary) == ["time", "v(dout_ip)", "v(dout_ref)", "v(vdd_ip)"]
    assert list(text) == list(binary)
    np.testing.assert_allclose(ascii_time, binary_time, rtol=1e-14)
    np.testing.assert_allclose(text["v(dout_ip)"], binary["v(dout_ip)"], rtol=1e-14, atol=1e-15)


@pytest.mark.parametrize("index", [0, 1], ids=["binary", "ascii"])
def test_ngspice_known_delay(ngspice_files, index):
    delays = lane_delays(ngspice_files[index], "dout_ip", "dout_ref")
    assert len(delays["rise"]) == 10
    np.testing.assert_allclose(delays["rise"], 150e-12, atol=0.1e-12)
    np.testing.assert_allclose(delays["fall"], 126e-12, atol=0.1e-12)


def test_ngspice_swapped_lanes_flip_sign(ngspice_files):
    delays = lane_delays(ngspice_files[0], "dout_ref", "dout_ip")
    np.testing.assert_allclose(delays["rise"], -150e-12, atol=0.1e-12)
    np.testing.assert_allclose(delays["fall"], -126e-12, atol=0.1e-12)


# ---------------------------------------------------------------- broken files

def test_missing_file(tmp_path):
    with pytest.raises(RawError, match=r"absent\.raw: cannot be read"):
        read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("cut, problem", [
    (0.5, r"truncated: holds 20 of 41 points and a partial point"),
    (12, r"truncated: holds 40 of 41 points and a partial point"),
    (32, r"truncated: holds 40 of 41 points$"),
])
def test_truncated_binary(tmp_path, cut, problem):
    path = write_raw(tmp_path / "cut.raw", TIME, VECTORS)
    data = path.read_bytes()
    header = data.index(b"Binary:\n") + 8
    keep = header + int((len(data) - header) * cut) if cut < 1 else len(data) - cut
    path.write_bytes(data[:keep])
    with pytest.raises(RawError, match=r"cut\.raw: " + problem):
        read_raw(path)


def test_truncated_ascii(tmp_path):
    path = write_raw(tmp_path / "cut.raw", TIME, VECTORS, binary=False)
    text = path.read_text()
    path.write_text(text[:text.index(" 30\t") + 40])
    with pytest.raises(RawError, match=r"cut\.raw: truncated: holds 30 of 41 points and a partial point"):
        read_raw(path)


@pytest.mark.parametrize("old, new, problem", [
    ("No. Points: 41", "No. Points: many", "'no. points' is not a number"),
    ("No. Variables: 4", "No. Variables: 5", "lists 4 of 5 variables"),
    ("No. Variables: 4", "No. Variables: 3", "lists more than 3 variables"),
    ("No. Points: 41\n", "", "no 'no. points' line"),
    ("Variables:\n", "", "no Variables section"),
    ("Binary:\n", "Data:\n", "no Binary or Values section"),
    ("\t2\ti(i_ip)", "\t7\ti(i_ip)", "variable line 2 is garbled"),
    ("Flags: real", "Flags: complex", "complex data"),
    ("Plotname: Transient Analysis", "Plotname: AC Analysis", "not a transient analysis"),
    ("\t0\ttime\ttime", "\t0\tfrequency\tfrequency", "not time"),
])
def test_garbled_header(tmp_path, old, new, problem):
    path = write_raw(tmp_path / "garbled.raw", TIME, VECTORS)
    data = path.read_bytes()
    assert old.encode() in data
    path.write_bytes(data.replace(old.encode(), new.encode(), 1))
    with pytest.raises(RawError, match=r"garbled\.raw: .*" + problem):
        read_raw(path)


def test_ascii_cut_inside_last_value(tmp_path):
    path = write_raw(tmp_path / "cut.raw", TIME, VECTORS, binary=False)
    path.write_text(path.read_text().rstrip()[:-6])
    with pytest.raises(RawError, match=r"cut\.raw: truncated: the last point is cut short"):
        read_raw(path)


def test_garbled_ascii_value(tmp_path):
    path = write_raw(tmp_path / "garbled.raw", TIME, VECTORS, binary=False)
    text = path.read_text()
    path.write_text(text.replace(f"{VECTORS['tap9'][5]:.16e}", "1.0e-0x", 1))
    with pytest.raises(RawError, match=r"garbled\.raw: .*not a number"):
        read_raw(path)


@pytest.mark.parametrize("program", ["lock", "startup", "linearity"])
def test_command_fails_on_truncated_file(tmp_path, program):
    path = write_raw(tmp_path / "cut.raw", TIME, VECTORS)
    path.write_bytes(path.read_bytes()[:-20])
    options = {"lock": ["--word", "128"], "startup": ["--word", "128"],
               "linearity": ["--start-ns", "100", "--hold-ns", "20", "--settle-ns", "10"]}[program]
    result = subprocess.run([sys.executable, "-m", f"deskew.{program}", str(path)] + options,
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "cut.raw: truncated" in result.stderr
    assert " = " not in result.stdout


def test_command_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "deskew.lock", str(tmp_path / "absent.raw"),
                             "--word", "128"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "absent.raw: cannot be read" in result.stderr
