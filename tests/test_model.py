"""The loop model (model/): its own C++ tests, and its command line's refusals."""
import subprocess
from pathlib import Path

import pytest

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


def trace_rows(args):
    exe = ROOT / "build" / "model" / "mdll_model"
    proc = subprocess.run([str(exe)] + args, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    lines = [ln for ln in proc.stdout.splitlines() if ln and not ln.startswith("#")]
    head = lines[0].split(",")
    return [dict(zip(head, ln.split(","))) for ln in lines[1:]]


@pytest.mark.parametrize("n", [16, 10])
def test_trace_prints_e_as_the_transistor_bench_reads_it(n):
    """In lock each interval is N periods, the first longer by D (at the wait of the edge before it, which
    in steady lock is this edge's e), so the bench's reading (the period ending on the injected edge less
    the mean of the others) is e - D / (N - 1). D is set large (8 ps at band 16, wait 0: every band and
    wait moves with it) so that N against N - 1, or a sign, shows."""
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import model
    assert make("model-bin").returncode == 0
    params = ROOT / "tests" / "cases" / "params_tt.txt"
    keys = model.read_params(params.read_text())
    bands = [int(b) for b in keys["inj_band"].split()]
    tables = {b: {f: [float(x) for x in keys[f"{model.INJ_KEY[f]}_b{b:02d}"].split()] for f in ("wait", "d")}
              for b in bands}
    offset = 8e-12 - model.at_band(tables, "d", 16, 0.0)
    rows = trace_rows(["--params", str(params), "--set", "halfper_d_s=8e-12", "--trace", "--n", str(n), "--preset",
                       "--t-stop-us", "3"])
    locked = [r for r in rows[-40:] if r["e_ps"] != "nan" and r["e_bench_ps"] != "nan"]
    assert len(locked) >= 30
    for r in locked[-10:]:
        e, got = float(r["e_ps"]) * 1e-12, float(r["e_bench_ps"]) * 1e-12
        d = model.at_band(tables, "d", int(r["band"]), e) + offset
        assert d > 5e-12
        assert got == pytest.approx(e - d / (n - 1), abs=0.01e-12)


def test_codes_print_the_bench_reading_beside_the_models_own():
    import re
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import presets
    assert make("model-bin").returncode == 0
    exe = ROOT / "build" / "model" / "mdll_model"
    proc = subprocess.run([str(exe), "--params", str(ROOT / "tests" / "cases" / "params_tt.txt"), "--codes"],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    codes = presets.parse_codes(proc.stdout, [16, 10])            # the codes line keeps its form
    for n in (16, 10):
        m = re.search(rf"^codes_n{n}_e: e_ps = (\S+) e_bench_ps = (\S+)$", proc.stdout, re.M)
        assert m and float(m[1]) * 1e-12 == pytest.approx(codes[n]["e"], abs=1e-16)
        assert abs(float(m[2]) - float(m[1])) < 1.0                # D / (N - 1) apart: well under a ps
