# ============================================================================
# test_plot.py: lock bench plot
# ============================================================================

from deskew import plot
from waveforms import lock_bench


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
