# ============================================================================
# conftest.py: import paths and the figure-printing fixture
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]


@pytest.fixture
def figures(capsys):
    """Run a bench main() and return (status, values, reasons) from its output."""

    def run(main, argv):
        status = main([str(part) for part in argv])
        values, reasons = {}, {}
        for line in capsys.readouterr().out.splitlines():
            if line.startswith("# "):
                name, _, reason = line[2:].partition(": ")
                reasons[name] = reason
            elif line.strip():
                name, _, value = line.partition(" = ")
                values[name] = float(value)
        return status, values, reasons

    return run
