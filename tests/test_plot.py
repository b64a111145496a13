# ============================================================================
# test_plot.py: datasheet plots of the lock and linearity benches
# ============================================================================

from deskew import plot, plot_linearity
from waveforms import linearity_bench, lock_bench


def test_writes_a_png(tmp_path):
    path = lock_bench(tmp_path / "lock.raw")
    output = tmp_path / "lock.png"
    assert plot.main([str(path), "--word", "128", "-o", str(output)]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_raw_fails(tmp_path, capsys):
    output = tmp_path / "lock.png"
    assert plot.main([str(tmp_path / "absent.raw"), "--word", "128", "-o", str(output)]) == 2
    assert "cannot be read" in capsys.readouterr().err
    assert not output.exists()


# ---------------------------------------------------------------- step and DNL plot

def test_linearity_plot_writes_a_png(tmp_path):
    levels = [10e-12 * code for code in range(16)]
    paths = [linearity_bench(tmp_path / f"linearity{k}.raw", levels, levels) for k in range(2)]
    output = tmp_path / "linearity.png"
    argv = [str(path) for path in paths] + ["-o", str(output), "--start-ns", "100", "--hold-ns", "20",
                                             "--settle-ns", "8"]
    assert plot_linearity.main(argv) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_linearity_plot_missing_raw_fails(tmp_path):
    output = tmp_path / "linearity.png"
    assert plot_linearity.main([str(tmp_path / "absent.raw"), "-o", str(output)]) == 2
    assert not output.exists()
