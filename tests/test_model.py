"""The loop model (model/): its own C++ tests, and its command line's refusals."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def make(target):
    return subprocess.run(["make", "-s", target], cwd=ROOT, capture_output=True, text=True)


def test_model_blocks_and_jitter_measure():
    proc = make("model-test")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "model tests: 0 failed" in proc.stdout


def test_model_refuses_a_missing_or_garbled_parameter_file(tmp_path):
    proc = make("model-bin")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    exe = ROOT / "build" / "model" / "mdll_model"
    missing = subprocess.run([str(exe), "--params", str(tmp_path / "none.txt"), "--bench"],
                             capture_output=True, text=True)
    assert missing.returncode != 0 and "cannot open" in missing.stderr
    (tmp_path / "p.txt").write_text("corner = tt\nvdd_v = 0.7\n")
    short = subprocess.run([str(exe), "--params", str(tmp_path / "p.txt"), "--bench"], capture_output=True, text=True)
    assert short.returncode != 0 and "missing key" in short.stderr
    seq = subprocess.run([str(exe), "--sequence"], capture_output=True, text=True)
    assert seq.returncode == 0 and seq.stdout.strip() == "capture_cycles = 2"
