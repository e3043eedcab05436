"""Tests of the mismatch bench's measurements (benches/mismatch.py): the static error's combination (design
review L3) with its numbers in both sign orders and both orders of the seeds, the netlist copies with
delvtrand, the searches on signals with known zeros, and garbled or missing inputs, which must raise."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import mismatch as mm  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import SimError  # noqa: E402

REFUSED = (SimError, MeasureError)


# ---------------------------------------------------------------- combine (design review L3)

def test_combine_l3_numbers_both_orders():
    # nominal loop error -3.75 ps + 1.2 ps of the nominal codes' quantization; the seed's own -1.3 ps:
    # the part's error is -3.75 + 1.2 + (-1.3 - 1.2) = -5.05 ps, not |-3.75 + 1.2 - 1.3| = 3.85 ps
    e0, r0 = -3.75 + 1.2, 1.2
    for residuals in ({1: -1.3, 2: 1.0}, {1: 1.0, 2: -1.3}):
        worst, seed = mm.combine(e0, residuals, r0)
        assert worst == pytest.approx(5.05, abs=1e-9)
        assert residuals[seed] == -1.3
        assert abs(worst - 3.85) > 1.0


def test_combine_mirrored_signs_both_orders():
    e0, r0 = 3.75 - 1.2, -1.2
    for residuals in ({3: 1.3, 7: -1.0}, {7: -1.0, 3: 1.3}):
        worst, seed = mm.combine(e0, residuals, r0)
        assert worst == pytest.approx(5.05, abs=1e-9)
        assert seed == 3


def test_combine_the_shift_not_the_residual_decides():
    # a seed whose residual equals r0 adds nothing, however large r0 is; |e0 + r_s| would pick seed 1 (3.0)
    worst, seed = mm.combine(-1.0, {1: 4.0, 2: 1.5}, 4.0)
    assert worst == pytest.approx(3.5) and seed == 2
    worst, seed = mm.combine(-1.0, {2: 1.5, 1: 4.0}, 4.0)
    assert worst == pytest.approx(3.5) and seed == 2


def test_combine_refuses_garbled_input():
    bad = [lambda: mm.combine(-2.0, {}, 1.0), lambda: mm.combine(-2.0, None, 1.0),
           lambda: mm.combine(float("nan"), {1: 1.0}, 1.0), lambda: mm.combine(-2.0, {1: 1.0}, float("inf")),
           lambda: mm.combine(-2.0, {1: float("nan")}, 1.0), lambda: mm.combine(-2.0, {1: "1.0"}, 1.0),
           lambda: mm.combine(-2.0, {0: 1.0, 1: 2.0}, 1.0), lambda: mm.combine(None, {1: 1.0}, 1.0)]
    for call in bad:
        with pytest.raises(REFUSED):
            call()


def test_shifts_both_orders():
    for residuals in ({1: 0.5, 2: -2.0, 3: 1.5}, {3: 1.5, 2: -2.0, 1: 0.5}):
        d, worst, most, least = mm.shifts(residuals, 0.5)
        assert d == {1: 0.0, 2: -2.5, 3: 1.0}
        assert worst == (2, -2.5) and most == (3, 1.0) and least == (2, -2.5)
    with pytest.raises(REFUSED):
        mm.shifts({}, 0.0)
    with pytest.raises(REFUSED):
        mm.shifts({0: 1.0}, 0.0)


def test_residual_known_answer_and_sign():
    assert mm.residual(4.2e-12, 6.4e-12) == pytest.approx(-2.2e-12, abs=1e-18)
    assert mm.residual(6.4e-12, 4.2e-12) == pytest.approx(2.2e-12, abs=1e-18)
    with pytest.raises(REFUSED):
        mm.residual(float("nan"), 1e-12)


def test_model_sets_seed0_gives_the_file_and_shifts_move_it():
    f = {"pfd_sign_zero_s": 4.875e-12, "pfd_sign_zero_after0_s": 4.625e-12, "pfd_tau0_s": 0.46e-12,
         "pfd_lt_lsb_s": 1.49e-12, "skew_e16_s": -1.68e-12, "trim_lsb_s": 1.47e-12}
    nom = {"file": f, "trim": 20, "ltrim": 20}
    off0 = {"sign": 4.75, "lock": {20: 6.42}, "s": {19: -163.6, 20: -162.1, 21: -160.7}, "trim_lsb": 1.45}
    sets = mm.model_sets(nom, off0, off0)
    for k in ("pfd_sign_zero_s", "pfd_sign_zero_after0_s", "pfd_tau0_s", "skew_e16_s", "trim_lsb_s"):
        assert sets[k] == pytest.approx(f[k], rel=1e-12, abs=1e-24)
    off = {"sign": 4.25, "lock": {20: 7.42}, "s": {19: -162.6, 20: -161.1, 21: -159.7}, "trim_lsb": 1.45 * 1.1}
    sets = mm.model_sets(nom, off, off0)
    assert sets["pfd_sign_zero_s"] == pytest.approx(4.375e-12, abs=1e-18)
    assert sets["pfd_sign_zero_after0_s"] == pytest.approx(4.125e-12, abs=1e-18)    # the same shift
    assert sets["pfd_tau0_s"] == pytest.approx(1.46e-12, abs=1e-18)
    assert sets["trim_lsb_s"] == pytest.approx(1.47e-12 * 1.1, abs=1e-18)
    # e at the nominal trim code moves by s's shift there (+1 ps), whatever the step
    e20 = sets["skew_e16_s"] + sets["trim_lsb_s"] * 4
    assert e20 == pytest.approx(f["skew_e16_s"] + f["trim_lsb_s"] * 4 + 1e-12, abs=1e-18)


# ---------------------------------------------------------------- the netlist copies

CELLS = """* cells
.subckt trim vdd vss in out t4 t3 t2 t1 t0
N1p n1 in vdd vdd pmos_lvt l=20n nfin=2   ; a comment
N1n n1 in vss vss nmos_lvt l=20n nfin=2
Cw n1 vss {0.15f*wire}
.ends trim
.subckt capbank n vss bb4 bb3 bb2 bb1 bb0
Nc0 c0 n c0 vss nmos_slvt l=120n nfin=28
.ends capbank
.subckt lvl vdd vreg vss in out
Nl1 out in vss vss nmos_lvt l=20n nfin=1
Nl2 out in vdd vdd pmos_lvt l=20n nfin=1
.ends lvl
.subckt pfd vdd vss refp fb up dn
Xlt vdd vss refp cu vss vss vss vss vss trim   ; lock-point trim
Xlr vdd vss fb cd vdd vss vss vss vss trim
Na up cu vss vss nmos_lvt l=20n nfin=1
Nb dn cd vss vss nmos_lvt l=20n nfin=1
.ends pfd
.subckt cp vdd vss up dn vcp
Nsk vcp dn vss vss nmos_lvt l=40n nfin=2
.ends cp
.subckt refbuf vdd vreg vss ref refd refp refi
Nr1 r1 ref vss vss nmos_lvt l=20n nfin=2
Xtr vdd vss r1 p3 vdd vss vss vss vss trim
Xcb p3 vss vreg vss vss vss vss capbank
Xlv vdd vreg vss p3 p4 lvl
Xho vdd vss p4 r1 refp hold
.ends refbuf
.subckt hold vdd vss in rst out
Nsn s in vss vss nmos_lvt l=20n nfin=2
.ends hold
.subckt ring vreg vss x1
Xk1 x1 vss vss vss vss vss vss capbank
Nr x1 x1 vss vss nmos_lvt l=20n nfin=1
.ends ring
.subckt pulse vdd vreg vss in out
Nan pn in m vss nmos_lvt l=20n nfin=2
Nop out pn vreg vreg pmos_slvt l=40n nfin=96
Xcb out vss vreg vss vss vss vss capbank
.ends pulse
.subckt win vreg vss arm x1 x3 inj_en win seli fb
Nx3p x3b x3 vreg vreg pmos_slvt l=20n nfin=10
Nx3n x3b x3 vss vss nmos_slvt l=20n nfin=8
Nfbn2 fb x3b vss vss nmos_slvt l=20n nfin=2
.ends win
"""


def _subckts(text):
    _, subs = mm.split_subckts(text)
    return subs


def test_seed_netlist_copies_and_draws():
    text, table = mm.seed_netlist(CELLS, 3)
    subs = _subckts(text)
    # the same names for the top blocks, renamed copies of the children, the rest untouched
    for name in ("pfd", "cp", "trim", "refbuf", "pulse", "win", "lvl", "hold", "trim_pfd_xlt", "trim_pfd_xlr",
                 "trim_refbuf_xtr", "capbank_refbuf_xcb", "lvl_refbuf_xlv", "hold_refbuf_xho", "capbank_pulse_xcb",
                 "capbank", "ring"):
        assert name in subs, name
    assert "trim_pfd_xlt" in " ".join(subs["pfd"]) and "capbank_refbuf_xcb" in " ".join(subs["refbuf"])
    assert "capbank_pulse_xcb" in " ".join(subs["pulse"])
    assert not any("delvtrand" in ln for ln in subs["ring"] + subs["capbank"])
    # the real path's blocks (design review M4) are drawn too: pulse with its bank, win's fb path, lvl
    copies = ("pfd", "trim_pfd_xlt", "trim_pfd_xlr", "cp", "trim", "refbuf", "trim_refbuf_xtr",
              "capbank_refbuf_xcb", "lvl_refbuf_xlv", "hold_refbuf_xho", "pulse", "capbank_pulse_xcb", "win",
              "lvl", "hold")
    assert set(table) == set(copies)
    n = 0
    for name in copies:
        devs = [ln for ln in subs[name][1:] if mm.is_device(ln)]
        assert devs and all("delvtrand=" in ln.split(";")[0] for ln in devs)
        n += len(devs)
    assert n == sum(len(v) for v in table.values()) == 15 + 2 + 1 + 3 + 2 + 2
    # fb's lvl and refbuf's replica lvl are drawn apart
    assert table["lvl"] != table["lvl_refbuf_xlv"]
    # a comment stays after the value; the value printed is the table's
    line = [ln for ln in subs["trim"] if ln.startswith("N1p")][0]
    assert line.index("delvtrand") < line.index(";")
    assert float(line.split("delvtrand=")[1].split()[0]) == pytest.approx(table["trim"][0][1], rel=1e-6)
    # the same seed draws the same values; another seed others; seed 0 none
    assert mm.seed_netlist(CELLS, 3)[1] == table
    assert mm.seed_netlist(CELLS, 4)[1] != table
    zero = mm.seed_netlist(CELLS, 0)[1]
    assert all(v == 0.0 for devs in zero.values() for _, v in devs)


def test_seed_netlist_new_blocks_keep_the_earlier_draws():
    # pulse, win and lvl are drawn after the earlier blocks: their values stay what they were
    old = CELLS.replace(".subckt pulse", ".subckt pulsex").replace(".ends pulse", ".ends pulsex")
    _, table = mm.seed_netlist(CELLS, 5)
    rng = mm.np.random.default_rng(5)
    for name in ("pfd", "trim_pfd_xlt", "trim_pfd_xlr", "cp", "trim", "refbuf", "trim_refbuf_xtr",
                 "capbank_refbuf_xcb", "lvl_refbuf_xlv"):
        want = rng.normal(0.0, mm.SIGMA_V, len(table[name]))
        assert [v for _, v in table[name]] == pytest.approx(list(want), abs=0)
    with pytest.raises(REFUSED):
        mm.seed_netlist(old, 5)


def test_seed_netlist_sigma():
    big = CELLS.replace("Nsk vcp dn vss vss nmos_lvt l=40n nfin=2\n",
                        "".join(f"Nm{i} vcp dn vss vss nmos_lvt l=40n nfin=2\n" for i in range(4000)))
    _, table = mm.seed_netlist(big, 11)
    vals = [v for _, v in table["cp"]]
    mean = sum(vals) / len(vals)
    sd = math.sqrt(sum((v - mean) ** 2 for v in vals) / len(vals))
    assert abs(mean) < 1e-3 and sd == pytest.approx(mm.SIGMA_V, rel=0.05)   # 15 mV, not 7.5 or 30


def test_netlist_refuses_garbled_cells():
    bad = [lambda: mm.seed_netlist(CELLS.replace(".subckt cp", ".subckt cpx"), 1),
           lambda: mm.seed_netlist(CELLS.replace(".ends ring\n", ""), 1),
           lambda: mm.seed_netlist(CELLS + CELLS, 1),
           lambda: mm.seed_netlist(CELLS.replace(".ends pfd", ".subckt x a\n.ends x\n.ends pfd"), 1),
           lambda: mm.seed_netlist(CELLS.replace("nfin=2\n.ends cp", "nfin=2 delvtrand=0.01\n.ends cp"), 1),
           lambda: mm.read_cells("/nonexistent/cells.spice")]
    for call in bad:
        with pytest.raises(REFUSED):
            call()


def test_read_cells_resolves_includes(tmp_path):
    (tmp_path / "a.sp").write_text(".subckt a x\nN1 x x 0 0 nmos_lvt l=20n nfin=1\n.ends a\n")
    (tmp_path / "cells.spice").write_text(f'* cells\n.include "{tmp_path / "a.sp"}"\n')
    text = mm.read_cells(tmp_path / "cells.spice")
    assert ".subckt a x" in text and ".include" not in text


# ---------------------------------------------------------------- the searches

def test_charge_zero_known_answers_any_order():
    assert mm.charge_zero([-1.0, 1.0], [-0.045, 0.045]) == pytest.approx(0.0, abs=1e-12)
    assert mm.charge_zero([0.0, 1.0], [-0.01, 0.03]) == pytest.approx(0.25, abs=1e-12)
    assert mm.charge_zero([1.0, 3.0, 0.0, -2.0], [0.03, 0.1, -0.01, -0.08]) == pytest.approx(0.25, abs=1e-12)
    assert mm.bracket_width([1.0, 3.0, 0.0, -2.0], [0.03, 0.1, -0.01, -0.08]) == pytest.approx(1.0)
    assert mm.local_slope([0.0, 1.0], [-0.01, 0.03]) == pytest.approx(0.04)
    bad = [lambda: mm.charge_zero([0.0, 1.0], [0.01, 0.03]), lambda: mm.charge_zero([0.0, 1.0], [0.03, -0.01]),
           lambda: mm.charge_zero([0.0], [0.0]), lambda: mm.charge_zero([0.0, 1.0], [-0.01]),
           lambda: mm.charge_zero([0.0, float("nan")], [-0.01, 0.02]),
           lambda: mm.charge_zero([0.0, 1.0, 2.0, 3.0], [-0.01, 0.02, -0.01, 0.02])]
    for call in bad:
        with pytest.raises(REFUSED):
            call()


def test_sign_search_finds_known_zeros():
    for zero in (4.8, 4.13, 2.2, 8.3, -3.9):
        found, seen = mm.sign_search(lambda t, z=zero: int(t < z), 4.875)
        assert abs(found - zero) <= 0.125 + 1e-9, (zero, found)
        assert len(seen) <= mm.SIGN_MAX_DECKS
    # a zero near the start takes three readings (0.5 ps, then halving to 0.25 ps)
    _, seen = mm.sign_search(lambda t: int(t < 4.8), 4.875)
    assert len(seen) <= 3


def test_sign_search_refuses():
    bad = [lambda: mm.sign_search(lambda t: int(t > 4.8), 4.875),          # sign rises with tau
           lambda: mm.sign_search(lambda t: None, 4.875),                  # a reading between the rails
           lambda: mm.sign_search(lambda t: 1, 4.875),                     # never changes
           lambda: mm.sign_search(lambda t: int(t < 4.8), float("nan"))]
    for call in bad:
        with pytest.raises(REFUSED):
            call()


def _charge(zero):
    # steeper near zero, as the pump's charge is (0.048 fC/ps within a ps, 0.025 over +-4 ps)
    return lambda t: 0.025 * (t - zero) + 0.023 * math.tanh(t - zero)


def test_lock_search_known_zeros():
    for zero, start in ((6.42, 6.418), (4.6, 6.418), (9.9, 6.418), (2.0, 6.418)):
        found, slope, pts = mm.lock_search(_charge(zero), start, mm.SLOPE_GUESS)
        assert abs(found - zero) < 0.03, (zero, found, pts)
        assert 0.02 < slope < 0.06 and len(pts) <= mm.CHARGE_MAX_DECKS
    # approached from one side onto a floor of 1e-5 fC (ngspice's integral): a reading near zero ends it
    floor = lambda t: 0.048 * (t - 4.34) if abs(t - 4.34) > 1e-3 else 1.28e-5
    found, _, pts = mm.lock_search(floor, 6.418, mm.SLOPE_GUESS)
    assert abs(found - 4.34) < 0.01 and len(pts) <= 4
    # with this seed's slope measured, a start within 0.2 ps takes one reading
    found, _, pts = mm.lock_search(_charge(5.0), 5.1, 0.048, measured=True)
    assert len(pts) == 1 and abs(found - 5.0) < 0.01


def test_lock_search_far_zero_on_a_line():
    # a seed's lock point 9.5 ps from the file's (tt: 1.5 to 13.8 ps over the seeds), its charge near the
    # pump's 24 uA: the first step on the shape reaches it (at most MAX_STEP_PS), a secant lands on it
    for zero in (15.9, -3.1):
        found, slope, pts = mm.lock_search(lambda t, z=zero: 0.024 * (t - z), 6.418, mm.SLOPE_GUESS)
        assert abs(found - zero) < 0.01 and len(pts) <= 3, (zero, pts)
        assert slope == pytest.approx(0.024, rel=1e-6)
    # beyond the longest step: more readings, still found within the limit
    found, _, pts = mm.lock_search(lambda t: 0.024 * (t - 30.0), 6.418, mm.SLOPE_GUESS)
    assert abs(found - 30.0) < 0.01 and len(pts) <= mm.CHARGE_MAX_DECKS


def test_lock_search_refuses():
    bad = [lambda: mm.lock_search(lambda t: -0.048 * (t - 5.3), 6.4, 0.045),  # falls with tau
           lambda: mm.lock_search(lambda t: 1.0, 0.0, 0.045),                # never crosses
           lambda: mm.lock_search(_charge(1.0), 0.0, -0.045),
           lambda: mm.lock_search(lambda t: float("nan"), 0.0, 0.045)]
    for call in bad:
        with pytest.raises(REFUSED):
            call()


def test_sign_bounds():
    assert mm.sign_bounds({1.0: 1, 2.0: 1, 3.0: 0}) == (2.0, 3.0)
    assert mm.sign_bounds({3.0: 0, 1.0: 1}) == (1.0, 3.0)
    assert mm.sign_bounds({1.0: 1}) == (1.0, None) and mm.sign_bounds({1.0: 0}) == (None, 1.0)
    with pytest.raises(REFUSED):
        mm.sign_bounds({1.0: 0, 2.0: 1})


def test_local_lsb():
    assert mm.local_lsb({19: -163.6, 20: -162.1, 21: -160.6}, 20) == pytest.approx(1.5)
    assert mm.local_lsb({30: 10.0, 31: 11.4}, 31) == pytest.approx(1.4)
    for values in ({19: -160.0, 20: -162.1, 21: -163.6}, {20: -162.1}, {19: -163.6, 21: float("nan")}):
        with pytest.raises(REFUSED):
            mm.local_lsb(values, 20)


# ---------------------------------------------------------------- the model's output

TRACE = ("cycle,t_us,e_ps,tau_ps,vctrl_mv,vreg_mv,band,trim,ltrim,inj_en\n"
         "0,0.004,0.0,0.0,400,400,16,16,16,0\n"
         "1,2.9962,-2.1437,6.3469,397.5,397.6,4,20,21,1\n"
         "# lock at 1.0560 us; status 0x801; count 0\n")


def test_parse_trace_end():
    assert mm.parse_trace_end(TRACE) == (-2.1437, 20, 21)
    bad = ["", "cycle,e_ps\n", TRACE.replace("-2.1437", "nan"), TRACE.replace("20,21,1", "20,21"),
           TRACE.replace("e_ps", "err_ps")]
    for text in bad:
        with pytest.raises(REFUSED):
            mm.parse_trace_end(text)


def test_nominal_refuses_a_missing_model(monkeypatch, tmp_path):
    monkeypatch.setattr(mm.presets, "MODEL_BIN", tmp_path / "no_model")
    with pytest.raises(REFUSED):
        mm.nominal("tt")
    with pytest.raises(REFUSED):
        mm.model_residual("tt", {})


def test_nominal_refuses_a_failing_model(monkeypatch, tmp_path):
    exe = tmp_path / "mdll_model"
    exe.write_text("#!/bin/sh\nexit 3\n")
    exe.chmod(0o755)
    monkeypatch.setattr(mm.presets, "MODEL_BIN", exe)
    with pytest.raises(REFUSED):
        mm.nominal("tt")
    with pytest.raises(REFUSED):
        mm.model_residual("tt", {"pfd_tau0_s": 1e-12})


def test_selftest():
    mm.selftest()


def test_selftest_command():
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / "mismatch.py"), "selftest"],
                          capture_output=True, text=True)
    assert proc.returncode == 0 and "pass" in proc.stdout


# ---------------------------------------------------------------- deck plumbing

def test_shape_step():
    assert mm.shape_step(0.0) == pytest.approx(0.0, abs=1e-9)
    up, down = mm.shape_step(0.036), mm.shape_step(-0.036)
    assert up < 0 < down and up == pytest.approx(-down)
    # on the shape itself the step lands on zero
    x = 1.7
    q = mm.SHAPE_A * x + mm.SHAPE_B * math.tanh(x)
    assert mm.shape_step(q) == pytest.approx(-x, abs=1e-6)
    with pytest.raises(REFUSED):
        mm.shape_step(float("nan"))


def test_op_failed():
    assert mm.op_failed("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n")
    assert mm.op_failed("doAnalyses: iteration limit reached\n")
    assert mm.op_failed("Error: Transient op failed, timestep too small\n")
    # gmin stepping alone failed, source stepping then found it: not an op failure
    assert not mm.op_failed("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n")
    assert not mm.op_failed("doAnalyses: TRAN:  Timestep too small; time = 7.1e-09\n")


def test_reached():
    mm.reached({"sim_end": 6.1e-9, "tstop": 6.1e-9}, "d")
    for bad in ({"sim_end": 5.0e-9, "tstop": 6.1e-9}, {"tstop": 6.1e-9}, {"sim_end": 6.1e-9},
                {"sim_end": float("nan"), "tstop": 6.1e-9}):
        with pytest.raises(REFUSED):
            mm.reached(bad, "d")


RUSAGE = ("Total iterations = 5228\n\nTransient iterations = 5014\n\nTransient timepoints = 2123\n\n"
          "Rejected timepoints = 3\n\nTransient analysis time = 4.13\n")


def test_deck_effort_known_answer():
    e = mm.deck_effort("Note: ...\n" + RUSAGE + "Note: Simulation executed from .control section\n")
    assert e == {"iters": 5228, "tran_iters": 5014, "op_iters": 214, "points": 2123, "rejected": 3,
                 "tran_s": pytest.approx(4.13)}


def test_deck_effort_refuses_garbled():
    bad = ["", RUSAGE.replace("Transient timepoints = 2123\n", ""),             # a line missing
           RUSAGE + "Transient iterations = 5014\n",                           # twice
           RUSAGE.replace("= 5014", "= 50x4"),                                  # not a number
           RUSAGE.replace("= 5228", "= 4014")]                                  # fewer in all than in the transient
    for text in bad:
        with pytest.raises(REFUSED):
            mm.deck_effort(text)


def test_skew_values_known_answer():
    # three edges at codes 19, 20, 21 (the first, 20, a warm-up): the tap's mean + the fb path at each code
    v = {"s2": -93.10e-12, "s3": -93.14e-12, "s4": -93.12e-12, "d2": 80.0e-12, "d3": 81.5e-12, "d4": 83.0e-12}
    got, tap = mm.skew_values(v, [20, 19, 20, 21])
    assert tap == pytest.approx(93.12, abs=1e-9)
    assert got == pytest.approx({19: -13.10, 20: -11.64, 21: -10.12}, abs=1e-9)
    assert mm.local_lsb(got, 20) == pytest.approx(1.49, abs=1e-9)
    # a code twice: the mean of its edges
    got, _ = mm.skew_values(v, [20, 20, 21, 21])
    assert got == pytest.approx({20: -13.10, 21: -10.88}, abs=1e-9)


def test_skew_values_refuses_garbled():
    v = {"s2": -93.1e-12, "s3": -93.1e-12, "s4": -93.1e-12, "d2": 80.0e-12, "d3": 81.5e-12, "d4": 83.0e-12}
    bad = [dict(v, s3=-93.7e-12),                # the tap's delay moved between edges (0.6 ps)
           {k: x for k, x in v.items() if k != "d4"},
           dict(v, s2=float("nan")), dict(v, d2=-1e-12, d3=-1e-12, d4=-1e-12),
           dict(v, s2=1e-12, s3=1e-12, s4=1e-12)]  # refp before refd
    for values in bad:
        with pytest.raises(REFUSED):
            mm.skew_values(values, [20, 19, 20, 21])
    # one code (no edge after the warm-up) or more codes than the deck has edges
    for codes in ([20], [20, 19, 20, 21, 22]):
        with pytest.raises(REFUSED):
            mm.skew_values(v, codes)
    # three codes read s2, s3: a missing s3 refuses, s4 is not asked for
    with pytest.raises(REFUSED):
        mm.skew_values({k: x for k, x in v.items() if k != "s3"}, [20, 19, 20])


def test_skew_values_fewer_edges_known_answer():
    # two edges (the warm-up and code 23), and three (the warm-up, 22, 24): the same sums as four
    v = {"s2": -93.0e-12, "d2": 85.0e-12}
    got, tap = mm.skew_values(v, [23, 23])
    assert tap == pytest.approx(93.0, abs=1e-9) and got == pytest.approx({23: -8.0}, abs=1e-9)
    v = {"s2": -93.0e-12, "s3": -93.04e-12, "d2": 83.5e-12, "d3": 86.5e-12}
    got, tap = mm.skew_values(v, [22, 22, 24])
    assert tap == pytest.approx(93.02, abs=1e-9)
    assert got == pytest.approx({22: -9.50, 24: -6.54}, abs=1e-9)
    # an edge's codes in order: swapped codes give swapped values
    got, _ = mm.skew_values(v, [24, 24, 22])
    assert got == pytest.approx({24: -9.50, 22: -6.54}, abs=1e-9)


class _Plain:
    """A seed bench whose plain() and run() are recorded; run answers from a list of outcomes."""

    def __init__(self, tmp_path, outcomes):
        self.tmp, self.outcomes, self.decks, self.notes = tmp_path, list(outcomes), [], []
        self.params = {"vdd": 0.7}

    def plain(self, template, name, params=None):
        self.decks.append((template, name, dict(params or {})))
        path = self.tmp / name / f"{name}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("deck\n")
        return path

    def run(self, path, want=(), stop=None):
        out = self.outcomes.pop(0)
        if isinstance(out, tuple):
            Path(path).with_suffix(".log").write_text(out[1])
            raise SimError(out[0])
        return dict(out, sim_end=1e-9, tstop=1e-9), "", 1.0

    def note(self, text):
        self.notes.append(text)


def test_plain_read_retries_smaller_steps_in_turn(tmp_path):
    b = _Plain(tmp_path, [("d.sp: ngspice exit 1; doAnalyses: TRAN:  Timestep too small", ""), {"q": 1.0}])
    v = mm.plain_read(b, "mismatch_charge", "lock_1", {"tau": 1e-12}, ["q"])
    assert v["q"] == 1.0 and len(b.decks) == 2 and b.notes
    assert b.decks[1] == ("mismatch_charge", "lock_1_step", {"tau": 1e-12, "tmax": mm.TMAX_RETRY[0]})
    # a second stop: the next, smaller step (ff: 3.5 ps stopped, 1 ps ran)
    stop = ("Timestep too small", "")
    b = _Plain(tmp_path, [stop, stop, {"q": 2.0}])
    assert mm.plain_read(b, "mismatch_charge", "lock_3", {"tau": 1e-12}, ["q"])["q"] == 2.0
    assert [d[2].get("tmax") for d in b.decks] == [mm.DECK_TMAX["mismatch_charge"], mm.TMAX_RETRY[0],
                                                   mm.TMAX_RETRY[1]]
    assert mm.DECK_TMAX["mismatch_charge"] > mm.TMAX_RETRY[0] > mm.TMAX_RETRY[1]
    # a deck that runs at 5 ps already (the skew deck) goes to the next smaller step, not 5 ps again
    b = _Plain(tmp_path, [stop, {"s2": 1e-12}])
    mm.plain_read(b, "mismatch_skew", "skew", {"c1": 20}, ["s2"])
    assert [d[2]["tmax"] for d in b.decks] == [mm.DECK_TMAX["mismatch_skew"], mm.TMAX_RETRY[1]]
    assert mm.DECK_TMAX["mismatch_skew"] == mm.TMAX_RETRY[0]
    # past the last step the deck fails the bench
    b = _Plain(tmp_path, [stop] * (len(mm.TMAX_RETRY) + 1))
    with pytest.raises(SimError):
        mm.plain_read(b, "mismatch_charge", "lock_2", {"tau": 1e-12}, ["q"])


def test_plain_read_starts_without_an_operating_point_where_it_fails(tmp_path):
    fail = ("d.sp: ngspice exit 1; run simulation(s) aborted", "Warning: source stepping failed\n")
    b = _Plain(tmp_path, [fail, {"sign": 0.7, "signw": 0.7}])
    mm.plain_read(b, "mismatch_sign", "sign_1", {"tau": 4e-12, "tauw": 0.0}, ["sign"],
                  uic=("mismatch_sign", {"uic": 1, "tauw": -20e-12}))
    assert b.decks[1] == ("mismatch_sign", "sign_1_uic", {"tau": 4e-12, "tauw": -20e-12, "uic": 1,
                                                          "tmax": mm.TMAX_UIC})
    b = _Plain(tmp_path, [fail, {"q": 1e-17}])
    mm.plain_read(b, "mismatch_charge", "lock_1", {"tau": 4e-12}, ["q"], uic=("mismatch_charge_uic", {}))
    assert b.decks[1][0] == "mismatch_charge_uic"
    # a deck that still fails is a failure, as is an op failure where no start without one is given
    b = _Plain(tmp_path, [fail, fail])
    with pytest.raises(SimError):
        mm.plain_read(b, "mismatch_charge", "lock_2", {"tau": 4e-12}, ["q"], uic=("mismatch_charge_uic", {}))
    b = _Plain(tmp_path, [fail])
    with pytest.raises(SimError):
        mm.plain_read(b, "mismatch_skew", "skew", {"c1": 16}, ["s2"])
    # ngspice's own words at ff: an op failure, not a step to cut
    ff = ("d.sp: ngspice exit 0; Error: Transient op failed, timestep too small",
          "Warning: source stepping failed\nError: Transient op failed, timestep too small\n")
    b = _Plain(tmp_path, [ff, {"sign": 0.7, "signw": 0.7}])
    mm.plain_read(b, "mismatch_sign", "sign_4", {"tau": 4e-12}, ["sign"], uic=("mismatch_sign", {"uic": 1}))
    assert [d[1] for d in b.decks] == ["sign_4", "sign_4_uic"] and b.decks[1][2]["tmax"] == mm.TMAX_UIC
    # a deck started without an operating point that stops: its next try is a smaller step than its own
    stop = ("Timestep too small", "")
    b = _Plain(tmp_path, [ff, stop, {"sign": 0.7, "signw": 0.7}])
    mm.plain_read(b, "mismatch_sign", "sign_5", {"tau": 4e-12}, ["sign"], uic=("mismatch_sign", {"uic": 1}))
    assert [d[2]["tmax"] for d in b.decks[1:]] == [mm.TMAX_UIC, mm.TMAX_RETRY[1]]
    assert mm.TMAX_RETRY[1] < mm.TMAX_UIC == mm.TMAX_RETRY[0]
    # any other failure raises at once
    b = _Plain(tmp_path, [("d.sp: no value for q", "")])
    with pytest.raises(SimError):
        mm.plain_read(b, "mismatch_charge", "lock_3", {"tau": 4e-12}, ["q"], uic=("mismatch_charge_uic", {}))
    assert len(b.decks) == 1


def test_detector_read_sign_needs_a_first_cycle_that_read_1(tmp_path):
    b = _Plain(tmp_path, [{"sign": 0.0, "signw": 0.7}])
    assert mm.detector_read(b, "sign_1", 5.0, 20, charge=False) == (0, None)
    assert b.decks[0] == ("mismatch_sign", "sign_1", {"lt": 20, "tau": 5e-12, "tauw": -20e-12,
                                                      "tmax": mm.DECK_TMAX["mismatch_sign"]})
    b = _Plain(tmp_path, [{"sign": 0.0, "signw": 0.0}])
    with pytest.raises(SimError):
        mm.detector_read(b, "sign_2", 5.0, 20, charge=False)
    b = _Plain(tmp_path, [{"sign": 0.35, "signw": 0.7}])
    with pytest.raises(SimError):
        mm.detector_read(b, "sign_3", 5.0, 20, charge=False)


def test_detector_read_charge_in_fc(tmp_path):
    b = _Plain(tmp_path, [{"q": -3.6865e-17, "sign": 0.7}])
    assert mm.detector_read(b, "lock_1", -1.04, 16) == (1, pytest.approx(-0.036865, abs=1e-12))
    assert b.decks[0] == ("mismatch_charge", "lock_1", {"lt": 16, "tau": -1.04e-12,
                                                        "tmax": mm.DECK_TMAX["mismatch_charge"]})
    b = _Plain(tmp_path, [{"q": float("nan"), "sign": 0.7}])
    with pytest.raises(REFUSED):
        mm.detector_read(b, "lock_2", -1.04, 16)


def test_skew_read_sets_codes_and_edges(tmp_path):
    v = {"s2": -93.1e-12, "s3": -93.1e-12, "d2": 80.0e-12, "d3": 81.5e-12}
    b = _Plain(tmp_path, [v])
    got = mm.skew_read(b, "skew_t20", [19, 19, 20])
    assert b.decks[0][2] == {"c1": 19, "c2": 19, "c3": 20, "nedge": 3, "vreg": mm.VREG,
                             "tmax": mm.DECK_TMAX["mismatch_skew"]}
    assert got == pytest.approx({19: -13.1, 20: -11.6}, abs=1e-9)
    b = _Plain(tmp_path, [{"s2": -93.0e-12, "d2": 85.0e-12}])
    assert mm.skew_read(b, "skew_t23", [23, 23]) == pytest.approx({23: -8.0}, abs=1e-9)
    assert b.decks[0][2]["nedge"] == 2
    for bad in ([20], [20, 32], [1, 2, 3, 4, 5]):
        with pytest.raises(REFUSED):
            mm.skew_read(_Plain(tmp_path, [v]), "skew", bad)


def test_plain_decks_exist_with_their_parameters():
    # the bench sets these parameters: each deck must define them (ngspice takes the last definition)
    want = {"mismatch_sign": ("lt", "tau", "tauw", "uic", "tmax"), "mismatch_charge": ("lt", "tau", "tmax"),
            "mismatch_charge_uic": ("lt", "tau", "tmax"), "mismatch_skew": ("c1", "c2", "c3", "c4", "vreg", "tmax", "nedge")}
    for name, params in want.items():
        text = (ROOT / "benches" / f"{name}.sp").read_text()
        for p in params:
            assert f" {p}=" in text or f".param {p}=" in text, (name, p)
        assert 'echo "sim_end = $&sim_end"' in text and 'echo "tstop = $&tstop"' in text


# ---------------------------------------------------------------- the whole flow on a known answer

FILE = {"pfd_sign_zero_s": 4.875e-12, "pfd_sign_zero_after0_s": 4.625e-12, "pfd_tau0_s": 0.46e-12,
        "pfd_lt_lsb_s": 1.49e-12, "skew_e16_s": -1.68e-12, "trim_lsb_s": 1.47e-12}
SIGN = {0: 4.75, 1: 4.30, 2: 5.60}          # each seed's sign zero, ps
LOCK = {0: 0.0, 1: 2.3, 2: -3.1}            # each seed's lock point shift, ps
SKEW = {0: 0.0, 1: -0.7, 2: 1.2}            # each seed's shift of s (refd against refp, plus fb's path), ps


class _Parent:
    def __init__(self, tmp_path):
        self.name, self.corner, self.params = "mismatch", "tt", {"vdd": 0.7}
        self.header, self.env, self.log = tmp_path / "header.spice", {}, None
        self.folder = tmp_path
        self.cells = tmp_path / "cells.spice"
        self.cells.write_text(CELLS)
        self.notes = []

    def note(self, text):
        self.notes.append(text)


def _fake_world(monkeypatch):
    def detector_read(sb, name, tau, lt, charge=True, warm=None):
        s = sb.seed
        lock = 6.42 + LOCK[s] + 1.49 * (lt - 20)
        return int(tau < SIGN[s]), (0.025 * (tau - lock) + 0.023 * math.tanh(tau - lock)) if charge else None

    def skew_read(sb, name, codes):
        return {c: -162.09 + SKEW[sb.seed] + 1.45 * (c - 20) for c in codes[1:]}

    def model_codes(corner, ns, sets=(), run=None):
        kv = {k: float(v) for k, v in (x.split("=") for x in sets)}
        nominal = all(kv[k] == pytest.approx(FILE[k], rel=1e-9) for k in kv)
        return {16: {"band": 5, "trim": 20, "ltrim": 20} if nominal else {"band": 5, "trim": 23, "ltrim": 19}}

    monkeypatch.setattr(mm, "detector_read", detector_read)
    monkeypatch.setattr(mm, "skew_read", skew_read)
    monkeypatch.setattr(mm.presets, "model_codes", model_codes)
    monkeypatch.setattr(mm, "nominal", lambda corner: {
        "file": FILE, "trim": 20, "ltrim": 20, "band": 5, "sign_ps": 4.875, "lock_ps": 6.418})
    monkeypatch.setattr(mm, "model_residual", lambda corner, sets: (0.0, 20, 20))


def test_run_known_answer(monkeypatch, tmp_path):
    _fake_world(monkeypatch)
    res = mm.run(_Parent(tmp_path), "tt", 2, seeds=(1, 2))
    seeds = res["seeds"]
    for s in (0, 1, 2):
        assert abs(seeds[s]["offsets"]["sign"] - SIGN[s]) <= 0.125 + 1e-9
        assert seeds[s]["offsets"]["lock"][20] == pytest.approx(6.42 + LOCK[s], abs=0.03)
    # seed 0: the file's error at the nominal codes; the others at trim 23 (carried no code: read), ltrim 19
    e20, l20 = FILE["skew_e16_s"] + FILE["trim_lsb_s"] * 4, FILE["pfd_tau0_s"] + FILE["pfd_lt_lsb_s"] * 4
    assert res["r0"] == pytest.approx(e20 - l20, abs=1e-15)
    for s in (1, 2):
        want = (SKEW[s] + 1.45 * 3) - (LOCK[s] - 1.49)
        assert (seeds[s]["r"] - res["r0"]) * 1e12 == pytest.approx(want, abs=0.03)
    # the model's keys: seed 0 the file's own
    for k in ("pfd_sign_zero_s", "pfd_tau0_s", "skew_e16_s", "trim_lsb_s"):
        assert seeds[0]["sets"][k] == pytest.approx(FILE[k], rel=1e-12)
    assert seeds[2]["sets"]["pfd_tau0_s"] == pytest.approx(FILE["pfd_tau0_s"] - 3.1e-12, abs=0.03e-12)


def test_run_refuses_seed0_codes_off_nominal(monkeypatch, tmp_path):
    _fake_world(monkeypatch)
    monkeypatch.setattr(mm.presets, "model_codes", lambda corner, ns, sets=(), run=None:
                        {16: {"band": 5, "trim": 21, "ltrim": 20}})
    with pytest.raises(REFUSED):
        mm.run(_Parent(tmp_path), "tt", 1, seeds=(1,))


def test_run_lists_a_seed_the_logic_cannot_lock(monkeypatch, tmp_path):
    _fake_world(monkeypatch)
    known = mm.presets.model_codes

    def model_codes(corner, ns, sets=(), run=None):
        kv = {k: float(v) for k, v in (x.split("=") for x in sets)}
        if kv["pfd_tau0_s"] < FILE["pfd_tau0_s"] - 1e-12:      # seed 2's lock point, 3.1 ps early
            raise mm.presets.CodesNotLocked("the cold start at N = 16 did not lock")
        return known(corner, ns, sets, run)

    monkeypatch.setattr(mm.presets, "model_codes", model_codes)
    res = mm.run(_Parent(tmp_path), "tt", 2, seeds=(1, 2))
    assert res["unlocked"] == [2] and res["seeds"][2]["r"] is None and res["seeds"][1]["r"] is not None
    rs = {s: d["r"] for s, d in res["seeds"].items() if s != 0}
    with pytest.raises(REFUSED):
        mm.combine(-2.0e-12, rs, res["r0"])


def test_combine_refuses_a_seed_without_residual():
    with pytest.raises(REFUSED):
        mm.combine(-2.0, {1: 1.0, 2: None}, 1.0)


def test_run_counts_codes_that_do_not_settle(monkeypatch, tmp_path):
    _fake_world(monkeypatch)
    known = mm.presets.model_codes
    flip = [0]

    def model_codes(corner, ns, sets=(), run=None):
        out = known(corner, ns, sets, run)
        if out[16]["trim"] != 20:                       # a mismatch seed: the pick swings between two codes
            flip[0] += 1
            out = {16: {"band": 5, "trim": 23 - flip[0] % 2, "ltrim": 19}}
        return out

    monkeypatch.setattr(mm.presets, "model_codes", model_codes)
    res = mm.run(_Parent(tmp_path), "tt", 1, seeds=(1,))
    assert res["unsettled"] == [1] and res["seeds"][1]["r"] is not None and res["seeds"][0]["settled"]


def test_anchored_sets_seed0_at_nominal_codes_is_the_file():
    nom = {"file": FILE, "trim": 20, "ltrim": 20}
    off0 = {"sign": 4.75, "lock": {20: 6.42}, "s": {19: -163.6, 20: -162.1, 21: -160.7}, "trim_lsb": 1.45}
    keys = mm.anchored_sets(nom, off0, off0, {"trim": 20, "ltrim": 20}, mm.model_sets(nom, off0, off0))
    for k in ("pfd_sign_zero_s", "pfd_tau0_s", "skew_e16_s", "trim_lsb_s"):
        assert keys[k] == pytest.approx(FILE[k], rel=1e-9)
    # anchored at another code, e there is the reading there
    off = {"sign": 4.75, "lock": {20: 6.42, 18: 3.3}, "s": {19: -163.6, 20: -162.1, 21: -160.7, 22: -159.0,
                                                        23: -157.6, 24: -156.0}, "trim_lsb": 1.45}
    keys = mm.anchored_sets(nom, off, off0, {"trim": 23, "ltrim": 18}, mm.model_sets(nom, off, off0))
    e23 = keys["skew_e16_s"] + keys["trim_lsb_s"] * 7
    assert e23 == pytest.approx(FILE["skew_e16_s"] + FILE["trim_lsb_s"] * 4 + 4.5e-12, abs=1e-18)
    lock18 = keys["pfd_tau0_s"] + FILE["pfd_lt_lsb_s"] * 2
    assert lock18 == pytest.approx(FILE["pfd_tau0_s"] + FILE["pfd_lt_lsb_s"] * 4 - 3.12e-12, abs=1e-18)


def test_seed_bench_counts_the_cpu_of_a_failed_run(monkeypatch, tmp_path):
    # a deck that stops still cost its CPU time: Bench.run notes it, then raises
    sb = mm.SeedBench(_Parent(tmp_path), 3, CELLS)

    def failing(self, path, want=(), stop=None):
        self.note(f"{Path(path).name}: exit 0, cpu 2.5 s, wall 2.6 s")
        raise SimError(f"{path}: ngspice exit 0; doAnalyses: TRAN:  Timestep too small")

    def running(self, path, want=(), stop=None):
        self.note(f"{Path(path).name}: exit 0, cpu 1.2 s, wall 1.3 s")
        return {"q": 1.0}, "Note: no rusage lines\n" + RUSAGE, 1.25

    monkeypatch.setattr(mm.Bench, "run", failing)
    with pytest.raises(SimError):
        sb.run(tmp_path / "a.sp")
    assert sb.cpu == pytest.approx(2.5)
    monkeypatch.setattr(mm.Bench, "run", running)
    sb.run(tmp_path / "b.sp")
    assert sb.cpu == pytest.approx(3.75) and sb.decks[-1][0] == "b" and sb.decks[-1][2]["points"] == 2123


def test_decks_default_to_the_bench_s_largest_steps():
    # a deck run by hand from benches/ runs at the largest step the bench gives it
    import re
    for name, tmax in mm.DECK_TMAX.items():
        text = (ROOT / "benches" / f"{name}.sp").read_text()
        found = re.findall(r"^\.param\b.*\btmax=([0-9.]+)p\b", text, re.M)
        assert len(found) == 1 and float(found[0]) * 1e-12 == pytest.approx(tmax), (name, found)
