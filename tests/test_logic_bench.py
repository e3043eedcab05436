"""The logic bench's reading of its tools' output (benches/logic.py), and its cases of a reference that
stops and returns and of a supply step (design review M7): they pass, their expectations turned over
fail, copies of the sources with a planted bug fail them, and a case that sets them wrongly is refused."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402


def test_one_value_reads_the_count():
    assert logic.one_value("x\nfailures = 3\ncases = 12\n", "failures") == 3
    assert logic.one_value("x\nfailures = 3\ncases = 12\n", "cases") == 12


@pytest.mark.parametrize("text", ["", "failures = \n", "failures = 2.5\n", "failures = -1\n", "failures = nan\n",
                                  "failures = 1\nfailures = 0\n", "failure = 0\n"])
def test_one_value_refuses_missing_garbled_or_twice(text):
    with pytest.raises(logic.LogicError):
        logic.one_value(text, "failures")


def test_case_lines_keep_verdict_and_name_in_order():
    text = ("PASS cold_n16_tt.case: 1 runs, 0 failing\nFAIL r5_trim_settle.case: 31 runs, 2 failing\n"
            "    N=16 phase=0: expect_e_max_ps (e 0.9 ps);\nfailures = 1\n")
    assert logic.case_lines(text) == [("PASS", "cold_n16_tt.case"), ("FAIL", "r5_trim_settle.case")]


def test_lint_warnings_counts_each_warning_once():
    text = "%Warning-UNUSED: a.sv:3: x\n   : ... note\n%Warning-WIDTH: b.sv:9: y\n%Error: none\n"
    assert logic.lint_warnings(text) == 2
    assert logic.lint_warnings("") == 0


# ---------------------------------------------------------------- the reference's return and the supply
# step (design review M7), through the logic bench's executable (make test builds it first)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
M7_CASES = ("m7_ref_stop_return.case", "m7_supply_step.case")


def run_bench(exe, *cases, cwd=ROOT):
    assert Path(exe).is_file(), f"{exe} is missing (make logic-bin): the check can't run"
    return subprocess.run([str(exe)] + [str(c) for c in cases], cwd=cwd, capture_output=True, text=True,
                          timeout=300)


def verdicts(out):
    return dict((name, verdict) for verdict, name in logic.case_lines(out))


def test_m7_cases_pass():
    res = run_bench(logic.LOGIC_BIN, *(CASES / c for c in M7_CASES))
    assert res.returncode == 0, res.stderr
    assert verdicts(res.stdout) == {c: "PASS" for c in M7_CASES}, res.stdout


def copy_case(tmp, name, replace):
    """A copy of a case beside a copy of its parameter file, with one line replaced (it must be there)."""
    text = (CASES / name).read_text()
    old, new = replace
    assert text.count(old) == 1, (name, old)
    params = re.search(r"^params = (\S+)$", text, re.M).group(1)
    shutil.copy(CASES / params, Path(tmp) / params)
    (Path(tmp) / name).write_text(text.replace(old, new))
    return Path(tmp) / name


def test_m7_expectations_are_not_blind(tmp_path):
    # The same runs with the expectation turned over must fail on it: the reads in the outage do show
    # ref_lost, and vctrl does move by the step's share.
    a = copy_case(tmp_path, M7_CASES[0], ("expect_status_ref_lost = 1", "expect_status_ref_lost = 0"))
    b = copy_case(tmp_path, M7_CASES[1], ("expect_vctrl_follows_supply = 1", "expect_vctrl_follows_supply = 0"))
    res = run_bench(logic.LOGIC_BIN, a, b)
    assert res.returncode == 0, res.stderr
    assert verdicts(res.stdout) == {c: "FAIL" for c in M7_CASES}, res.stdout
    assert res.stdout.count("expect_status_ref_lost (9 of 9 reads in the outage show ref_lost)") == 2
    assert res.stdout.count("expect_vctrl_follows_supply (vctrl moved") == 2


# Deliberate test bugs, applied to copies of the sources only: status taking the reference domain's copy
# of ref_lost (the register block's clock stops with the reference), and the supply step reaching vreg
# through the 100 MHz rejection (50.8 dB at tt) in place of the 1 MHz one (57.6 dB): 2.2 times too much.
PLANTED = {
    "rtl/mdll_ctrl.sv": (re.compile(r"(\.ref_lost_i\s+)\(ref_lost\),"), r"\1(ref_lost_ref),"),
    "model/regulator.h": (re.compile(r"supply_dv \* psrr_lf_lin_"), "supply_dv * psrr_lin_"),
}


def test_m7_cases_see_planted_bugs(tmp_path):
    assert shutil.which("verilator"), "verilator not found: the check can't run"
    src = tmp_path / "src"
    for sub in ("rtl", "model", "tb"):
        shutil.copytree(ROOT / sub, src / sub)
    for rel, (pattern, repl) in PLANTED.items():
        text = (src / rel).read_text()
        new, n = pattern.subn(repl, text)
        assert n == 1, rel
        (src / rel).write_text(new)
    sources = [src / "model" / "loop.cpp", src / "model" / "params.cpp", src / "tb" / "logic_bench.cpp"]
    build = subprocess.run(
        ["verilator", "--cc", "--exe", "--build", "-j", "2", "-O1", "--top-module", "mdll_ctrl",
         "-CFLAGS", f"-O1 -std=c++17 -I{src / 'model'}", "--Mdir", str(tmp_path / "obj"), "-o", "bench"]
        + [str(s) for s in sources] + [str(p) for p in sorted((src / "rtl").glob("*.sv"))],
        capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]
    cases = tmp_path / "cases"
    cases.mkdir()
    for c in M7_CASES:
        shutil.copy(CASES / c, cases / c)
    shutil.copy(CASES / "params_tt.txt", cases / "params_tt.txt")
    res = run_bench(tmp_path / "obj" / "bench", *(cases / c for c in M7_CASES))
    assert res.returncode == 0, res.stderr
    assert verdicts(res.stdout) == {c: "FAIL" for c in M7_CASES}, res.stdout
    assert res.stdout.count("expect_status_ref_lost (0 of 9 reads in the outage show ref_lost)") == 2
    assert res.stdout.count("expect_vctrl_follows_supply (vctrl moved") == 2
    assert "expect_lock_within_us" not in res.stdout    # the planted bugs touch nothing else


@pytest.mark.parametrize("lines, why", [
    ("ref_return_us = 4\n", "ref_return_us needs ref_stop_us"),
    ("ref_stop_us = 3\nref_return_us = 2\n", "returns only after it stops"),
    ("supply_step_mv = -35\n", "go together"),
    ("supply_step_at_us = 3\n", "go together"),
    ("supply_step_mv = -35\nsupply_step_at_us = 3\nref_stop_us = 4\n", "one disturbance a case"),
    ("ref_stop_us = 3\nexpect_vctrl_follows_supply = 1\n", "needs a supply step"),
    ("supply_step_mv = -35\nsupply_step_at_us = 9\nexpect_e_shift_max_ps = 1\n", "ends within the run"),
    ("supply_step_mv = -35\nsupply_step_at_us = 3\nexpect_status_ref_lost = 1\n", "needs ref_stop_us"),
    ("supply_step_mv = -3x5\nsupply_step_at_us = 3\n", "is not a number"),
])
def test_disturbance_keys_refuse_a_wrong_case(tmp_path, lines, why):
    shutil.copy(CASES / "params_tt.txt", tmp_path / "params_tt.txt")
    case = tmp_path / "bad.case"
    case.write_text("# a case with a fault\nparams = params_tt.txt\nmode = preset\nt_stop_us = 6\n" + lines
                    + "expect_lock = 1\n")
    res = run_bench(logic.LOGIC_BIN, case)
    assert res.returncode == 1 and "mdll_logic_bench:" in res.stderr and why in res.stderr, res.stderr
