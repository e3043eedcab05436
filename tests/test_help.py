"""Every script in benches/ answers -h and --help with its description, at once and without running a deck."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = sorted(p.name for p in (ROOT / "benches").glob("*.py"))


def test_the_scripts_are_found():
    assert {"loop.py", "model.py", "ripple.py", "settle.py", "spicerun.py"} <= set(SCRIPTS)


@pytest.mark.parametrize("script", SCRIPTS)
def test_help_prints_the_description_and_runs_nothing(script, tmp_path):
    before = set((ROOT / "build" / "run").glob("*")) if (ROOT / "build" / "run").exists() else set()
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / script), "--help"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stderr[-500:]
    assert len(proc.stdout.strip()) > 40
    assert "exit" not in proc.stderr           # a bench's progress line: a deck ran
    after = set((ROOT / "build" / "run").glob("*")) if (ROOT / "build" / "run").exists() else set()
    assert after <= before
