"""Tests of the model bench (benches/model.py): the parameter file it writes and the reading of each
measured quantity, on inputs with known answers (both signs, both orders) and on garbled inputs, which
must raise."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import REFUSED  # noqa: E402


def complete():
    """A full set of values and sources (numbers of the right size, not measurements)."""
    values = {"corner": "tt"}
    for key in model.KEYS[1:]:
        values[key] = 1.0
    values["ring_vreg_v"] = [0.30, 0.35, 0.40, 0.45, 0.50]
    for band in range(32):
        values[f"ring_f_hz_b{band:02d}"] = [3e9 - band * 5e7 + k * 1e8 for k in range(5)]
    values["skew_e16_s"] = -1.25e-12
    values["inj_band"] = [0, 5, 22, 31]
    for band in values["inj_band"]:
        values[f"inj_wait_s_b{band:02d}"] = [-8e-12, 1e-12, 15e-12, 46e-12]
        for f in ("mux", "d", "skew", "shift"):
            values[f"inj_{f}_s_b{band:02d}"] = [1e-12 * (band + k) for k in range(4)]
    return values, {k: f"deck of {k}" for k in values}


# ---------------------------------------------------------------- the parameter file

def test_file_holds_every_key_once_with_its_source():
    values, sources = complete()
    text = model.params_text(values, sources)
    got = model.read_params(text)
    assert list(got) == model.file_keys(values)
    assert got["inj_band"] == "0 5 22 31"                             # band codes, as integers
    i = list(got).index("inj_band")                                  # each band's tables after it
    assert list(got)[i + 1:i + 3] == ["inj_wait_s_b00", "inj_mux_s_b00"] and "inj_shift_s_b31" in got
    assert got["corner"] == "tt"
    assert float(got["skew_e16_s"]) == -1.25e-12                     # the sign is kept
    assert [float(x) for x in got["ring_vreg_v"].split()] == [0.30, 0.35, 0.40, 0.45, 0.50]
    assert [float(x) for x in got["ring_f_hz_b31"].split()][0] == pytest.approx(3e9 - 31 * 5e7)
    for line in text.splitlines():
        if not line.startswith("#"):
            key = line.split("=")[0].strip()
            assert line.endswith(f"# deck of {key}")


def test_file_has_every_key_of_the_readme():
    readme = (ROOT / "model" / "README.md").read_text()
    section = readme[readme.index("## Parameter file"):]   # the parameter file's table, not the classes'
    named = set()
    for row in section.splitlines():
        if row.startswith("| ") and not row.startswith("| Key") and not row.startswith("|--"):
            for key in row.split("|")[1].split(","):
                named.add(key.strip())
    named.discard("ring_f_hz_bBB")
    for f in model.INJ_WAIT_FIELDS:
        assert f"{model.INJ_KEY[f]}_bBB" in named                     # the lock-state tables, by band
        named.discard(f"{model.INJ_KEY[f]}_bBB")
    expect = set(model.KEYS) - {f"ring_f_hz_b{b:02d}" for b in range(32)}
    assert named == expect


@pytest.mark.parametrize("key", ["icp_up_a", "noise_ring_hm1", "corner", "ring_f_hz_b07", "ring_vreg_v", "inj_d_s_b22",
                                 "trim_path_fb", "inj_band"])
def test_writer_refuses_a_missing_key(key):
    values, sources = complete()
    del values[key]
    with pytest.raises(MeasureError):
        model.params_text(values, sources)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -float("inf"), None, "1.0", True])
def test_writer_refuses_a_value_that_is_not_a_finite_number(bad):
    values, sources = complete()
    values["pfd_tau0_s"] = bad
    with pytest.raises(MeasureError):
        model.params_text(values, sources)


def test_writer_refuses_bad_lists_unknown_keys_corners_and_sources():
    for change in (lambda v, s: v.__setitem__("ring_f_hz_b03", [1e9, 2e9, float("nan"), 3e9, 4e9]),
                   lambda v, s: v.__setitem__("ring_f_hz_b03", [1e9, 2e9]),
                   lambda v, s: v.__setitem__("ring_vreg_v", 0.4),
                   lambda v, s: v.__setitem__("ring_vreg_v", "0.3 0.4 0.5 0.6 0.7"),
                   lambda v, s: v.__setitem__("corner", "typ"),
                   lambda v, s: v.__setitem__("icp_a", 2e-5),
                   lambda v, s: v.__setitem__("inj_band", [0, 5.5, 31]),            # not a band code
                   lambda v, s: v.__setitem__("inj_band", [0, 22, 5, 31]),          # not rising
                   lambda v, s: v.__setitem__("inj_mux_s_b05", [1e-12]),             # one value
                   lambda v, s: v.__setitem__("inj_mux_s_b07", [1e-12, 2e-12]),      # a band not in inj_band
                   lambda v, s: s.pop("lf_r_ohm"),
                   lambda v, s: s.__setitem__("lf_r_ohm", "")):
        values, sources = complete()
        change(values, sources)
        with pytest.raises(MeasureError):
            model.params_text(values, sources)


def test_incomplete_file_only_for_keys_named_missing_and_says_so():
    values, sources = complete()
    for key in model.NOISE_KEYS:
        del values[key]
    text = model.params_text(values, sources, missing_ok=model.NOISE_KEYS)
    assert "incomplete" in text and "noise_ring_hm1" in text.splitlines()[2]
    assert not any(k in model.read_params(text) for k in model.NOISE_KEYS)
    values["vtop_v"] = float("nan")                                  # missing_ok does not excuse a NaN
    with pytest.raises(MeasureError):
        model.params_text(values, sources, missing_ok=model.NOISE_KEYS)


# ---------------------------------------------------------------- detector readings

def test_reset_overlap_both_orders():
    # fb late by 5 ps: up rises first; both fall together 25 ps after dn rises
    assert model.overlap_width(100e-12, 130e-12, 105e-12, 130e-12) == pytest.approx(25e-12)
    # fb early by 5 ps: dn first
    assert model.overlap_width(105e-12, 130e-12, 100e-12, 130e-12) == pytest.approx(25e-12)
    # unequal falls: the earlier fall ends the overlap
    assert model.overlap_width(100e-12, 128e-12, 100e-12, 131e-12) == pytest.approx(28e-12)
    for args in ((100e-12, 90e-12, 100e-12, 130e-12),        # falls before it rises
                 (100e-12, 110e-12, 120e-12, 150e-12),       # never both high
                 (0.0, 1e-9, 0.0, 1e-9),                     # 1 ns: not a reset pulse
                 (float("nan"), 1e-10, 0.0, 1e-10)):
        with pytest.raises(MeasureError):
            model.overlap_width(*args)


def test_lock_point_from_two_charges_both_signs():
    # charge 0.025 fC/ps, zero at +0.46 ps and at -23.57 ps; the points in either order
    q = lambda t, z: 0.025 * (t - z)  # noqa: E731
    assert model.linear_zero(-4.0, q(-4.0, 0.46), 4.0, q(4.0, 0.46)) == pytest.approx(0.46)
    assert model.linear_zero(-19.0, q(-19.0, -23.57), -27.0, q(-27.0, -23.57)) == pytest.approx(-23.57)
    for args in ((1.0, 0.1, 1.0, 0.2), (0.0, 0.1, 1.0, 0.1),     # equal offsets, flat
                 (0.0, 0.1, 1.0, -0.1),                          # charge falls with fb's delay: refused
                 (0.0, float("nan"), 1.0, 0.1)):
        with pytest.raises(MeasureError):
            model.linear_zero(*args)


class Runs:
    """A bench whose runs fail with the given errors in turn, then succeed."""

    def __init__(self, *errors):
        self.errors, self.ran, self.notes = list(errors), [], []

    def note(self, text):
        self.notes.append(text)

    def run(self, path, want, stop):
        self.ran.append(path)
        if self.errors:
            raise model.SimError(self.errors.pop(0))
        return {"q_net": 1.0}, "", 2.0


def test_detector_run_falls_back_to_the_detector_benchs_grid():
    grids = []

    def deck(grid):
        grids.append(grid)
        return Path(f"tau_{len(grids)}.sp"), ["q_net"], 1e-8

    b = Runs()
    assert model.detector_run(b, deck, model.READ_GRID)[0] == {"q_net": 1.0}
    assert grids == [model.READ_GRID] and not b.notes
    grids.clear()
    b = Runs("tau.sp: ngspice exit 1; doAnalyses: TRAN:  Timestep too small; time = 3.02e-09")
    assert model.detector_run(b, deck, model.tau_grid(2))[0] == {"q_net": 1.0}
    assert grids == [model.tau_grid(2), None] and len(b.ran) == 2 and "again" in b.notes[0]
    # any other failure, or a second stop, is the deck's failure
    for errors in (["tau.sp: ngspice exit 1; Error: unknown subckt"],
                   ["Timestep too small at 3 ns", "Timestep too small at 5 ns"]):
        grids.clear()
        with pytest.raises(model.SimError):
            model.detector_run(Runs(*errors), deck, model.READ_GRID)
    # the sign decks' points: both of refp's edges, EDGE_AFTER past them; the wide decks': the rising edges
    # only, 200 ps past; the charge deck's judged cycle every 1 ps, its warm-ups every 2 ps to EDGE_AFTER
    spans = model.pfd.grid_windows([0.0, 10e-12], **model.READ_GRID)
    assert len(spans) == 4 and spans[2][1] == pytest.approx(model.pfd.cycle_t(1) + 10e-12 + model.EDGE_AFTER)
    assert spans[3][0] == pytest.approx(model.pfd.cycle_t(1) + model.pfd.T_REF / 2 - model.pfd.GRID_BEFORE)
    spans = model.pfd.grid_windows([0.0, -10e-12], **model.WIDE_GRID)
    assert len(spans) == 2 and spans[1][:2] == pytest.approx(
        (model.pfd.cycle_t(1) - 10e-12 - model.pfd.GRID_BEFORE, model.pfd.cycle_t(1) + model.pfd.GRID_AFTER))
    spans = model.pfd.grid_windows([1e-12] * 3, **model.tau_grid(2))
    assert [w[2] for w in spans] == [2e-12, 2e-12, 1e-12]
    assert spans[0][1] == pytest.approx(model.pfd.cycle_t(0) + 1e-12 + model.EDGE_AFTER)
    assert spans[2][1] == pytest.approx(model.pfd.cycle_t(2) + 1e-12 + model.pfd.GRID_AFTER)


def test_bench_counts_the_cpu_of_a_failed_run_too(monkeypatch):
    import threading
    b = model.ModelBench.__new__(model.ModelBench)       # no run folder: only the bookkeeping
    b.cpu, b.wall, b._lock, b._noted = {}, {}, threading.Lock(), {}
    b.log = open("/dev/null", "w")
    runs = iter([(True, 3.5), (False, 7.25), (True, 1.0)])

    def bench_run(self, path, want=(), stop=None):
        fails, cpu = next(runs)
        self.note(f"{Path(path).name}: exit {1 if fails else 0}, cpu {cpu:.1f} s, wall {cpu + 0.1:.1f} s")
        if fails:
            raise model.SimError(f"{path}: ngspice exit 1; Timestep too small")
        return {}, "", cpu
    monkeypatch.setattr(model.Bench, "run", bench_run)
    with pytest.raises(model.SimError):
        b.run("wide_1/wide_1.sp")
    b.run("wide_1/wide_1.sp")                               # its second run
    with pytest.raises(model.SimError):
        b.run("tau_lt16_0/tau_lt16_0.sp")
    assert b.cpu == {"wide_1": pytest.approx(3.5 + 7.25), "tau_lt16_0": pytest.approx(1.0)}
    assert not b._noted


def test_wide_threshold():
    assert model.wide_threshold([12.0, 18.0, 24.0, 30.0], [0, 0, 1, 1]) == (18.0, 24.0)
    assert model.wide_threshold([30.0, 31.0, 32.0], [0, 1, 1]) == (30.0, 31.0)
    for offs, reads in (([12.0, 18.0, 24.0], [1, 1, 1]),          # never 0: no threshold in range
                        ([12.0, 18.0, 24.0], [0, 0, 0]),
                        ([12.0, 18.0, 24.0], [0, 1, 0]),          # not monotonic
                        ([12.0, 18.0, 24.0], [0, None, 1]),       # between the rails
                        ([24.0, 18.0, 12.0], [0, 0, 1]),          # offsets must increase
                        ([12.0, 18.0], [0])):
        with pytest.raises(MeasureError):
            model.wide_threshold(offs, reads)


@pytest.mark.parametrize("late, early", [(37.4, 41.2), (41.2, 37.4), (20.0, 20.0)])
def test_wide_search_finds_the_lesser_side(late, early):
    decks = []

    def reader(taus, name):
        decks.append((name, list(taus)))
        return [int(t >= late) if t > 0 else int(-t >= early) for t in taus]

    got = model.wide_search(reader, lambda text: None)
    lo, step = model.WIDE_RANGE_PS[0], model.WIDE_STEPS_PS[-1]
    assert got == lo + step * math.ceil((min(late, early) - lo) / step)    # the first grid point at or past it
    assert len(decks) == 3 and sum(len(t) for _, t in decks) <= 16


@pytest.mark.parametrize("zero", [4.87, -3.1, 0.0])
def test_sign_search_finds_the_flops_zero(zero):
    decks = []

    def reader(taus, name):
        decks.append(name)
        return [int(t < zero) for t in taus]                   # 1 while fb comes earlier than the zero

    got = model.sign_search(reader, lambda text: None)
    assert abs(got - zero) <= model.SIGN_STEPS_PS[-1] / 2 + 1e-9
    assert decks == ["sign_1", "sign_2", "sign_3"]
    decks.clear()
    assert abs(model.sign_search(reader, lambda text: None, after=0) - zero) <= model.SIGN_STEPS_PS[-1] / 2 + 1e-9
    assert decks == ["sign0_1", "sign0_2", "sign0_3"]
    for bad in (lambda taus, name: [int(t > zero) for t in taus],          # swapped: 0s then 1s
                lambda taus, name: [1] * len(taus), lambda taus, name: [None] * len(taus)):
        with pytest.raises(REFUSED):
            model.sign_search(bad, lambda text: None)
        with pytest.raises(REFUSED):
            model.sign_search(bad, lambda text: None, after=0)


def flop(one, zero):
    """A sign flop whose decision point is `one` ps after a reading of 1 and `zero` ps after a 0, read in
    the deck's order after a warm-up that reads `warm` (the deck's own history)."""
    def reader(taus, warm):
        last, out = warm, []
        for t in taus:
            last = int(t < (one if last else zero))
            out.append(last)
        return out
    return reader


@pytest.mark.parametrize("one, zero", [(4.9, -1.9), (-1.9, 4.9), (2.0, 2.0)])
def test_sign_search_reads_the_flops_history_in_both_directions(one, zero):
    """The flop of the hysteresis seen on transistors: offsets rising after a 1 find the after-1 point,
    falling after a 0 the after-0 point; a flop with a point that falls after a 1 (negative history) and
    one without history read right too."""
    f = flop(one, zero)
    runs = []

    def reader(after):
        def read(taus, name):
            runs.append(list(taus))
            return f(taus, after)
        return read

    tol = model.SIGN_STEPS_PS[-1] / 2 + 1e-9
    if one >= zero:       # a normal hysteresis: each direction sees one point
        assert abs(model.sign_search(reader(1), lambda text: None, after=1) - one) <= tol
        assert all(r == sorted(r) for r in runs)
        runs.clear()
        assert abs(model.sign_search(reader(0), lambda text: None, after=0) - zero) <= tol
        assert all(r == sorted(r, reverse=True) for r in runs)
    history = model.sign_history_ps({"pfd_sign_zero_s": one * 1e-12, "pfd_sign_zero_after0_s": zero * 1e-12})
    assert history == pytest.approx(one - zero, abs=1e-9)     # signed: after a 1 less after a 0


def test_sign_history_refuses_a_garbled_point():
    for bad in ({"pfd_sign_zero_s": float("nan"), "pfd_sign_zero_after0_s": 1e-12},
                {"pfd_sign_zero_s": 1e-12, "pfd_sign_zero_after0_s": None}):
        with pytest.raises(REFUSED):
            model.sign_history_ps(bad)
    with pytest.raises(KeyError):
        model.sign_history_ps({"pfd_sign_zero_s": 1e-12})
    with pytest.raises(ValueError):
        model.sign_search(lambda taus, name: [1] * len(taus), lambda text: None, after=2)


@pytest.mark.parametrize("late, early", [(36.0, 34.0), (34.0, 36.0)])
def test_wide_search_refines_only_the_side_that_can_be_the_lesser(late, early):
    """Thresholds 12 ps-grid steps apart: after the first deck the larger side is left alone."""
    decks = []

    def reader(taus, name):
        decks.append(list(taus))
        return [int(t >= late) if t > 0 else int(-t >= early) for t in taus]

    assert model.wide_search(reader, lambda text: None) == 34.0
    sign = 1 if late < early else -1                 # the lesser side
    assert all(t * sign > 0 for deck in decks[1:] for t in deck)
    assert [len(d) for d in decks] == [10, 2, 1]


def test_wide_search_refuses_readings_that_are_not_a_threshold():
    for bad in (lambda taus, name: [1] * len(taus),                              # always wide
                lambda taus, name: [0] * len(taus),                              # never wide in range
                lambda taus, name: [int(abs(t) % 18 > 9) for t in taus],          # not monotonic
                lambda taus, name: [None] * len(taus)):                           # between the rails
        with pytest.raises(MeasureError):
            model.wide_search(bad, lambda text: None)


# ---------------------------------------------------------------- the lock state: see the end of the file


# ---------------------------------------------------------------- netlist and filter readings

LF = """.subckt lf vdd vss vcp vctrl preset vpre cal
C1a vcp vss {1.2p*cscale}     ; stays
C1b vcp c1bb {2.0p*cscale}
R1 vcp vctrl {7k*rscale}      ; pole
C2 vctrl vss {0.8p*cscale}
Cw_vctrl vctrl vss {0.15f*wire}
.ends lf"""
PARAMS = {"rscale": 1.15, "cscale": 0.9, "wire": 2.0, "vdd": 0.7}


def test_netlist_values_times_the_corner():
    assert model.netlist_value("{7k*rscale}", PARAMS) == pytest.approx(8050.0)
    assert model.netlist_value("{0.8p*cscale}", PARAMS) == pytest.approx(0.72e-12)
    assert model.netlist_value("1meg", PARAMS) == pytest.approx(1e6)
    assert model.between(LF, "R", "vctrl", "vcp", PARAMS) == {"R1": pytest.approx(8050.0)}
    caps = model.between(LF, "C", "vctrl", "vss", PARAMS)
    assert caps == {"C2": pytest.approx(0.72e-12), "Cw_vctrl": pytest.approx(0.3e-15)}
    for expr in ("{7k*kscale}", "{7x*rscale}", "{-7k*rscale}", "{}"):
        with pytest.raises(MeasureError):
            model.netlist_value(expr, PARAMS)
    with pytest.raises(MeasureError):
        model.between(LF, "R", "vcp", "vss", PARAMS)


def test_filter_capacitances():
    c1, c1b = model.lf_caps(4.0e-12, 2.0e-12, 0.8e-12)
    assert (c1, c1b) == (pytest.approx(3.2e-12), pytest.approx(2.0e-12))
    for bad in ((2.0e-12, 4.0e-12, 0.8e-12),       # cal high larger: cal low and high swapped
                (4.0e-12, 0.5e-12, 0.8e-12), (4.0e-12, 2.0e-12, -0.8e-12), (float("nan"), 2e-12, 8e-13)):
        with pytest.raises(MeasureError):
            model.lf_caps(*bad)


def test_switch_resistance_from_a_sweep():
    assert model.slope_resistance([-1e-6, 0.0, 1e-6], [-581e-6, 0.0, 581e-6]) == pytest.approx(581.0)
    assert model.slope_resistance([1e-6, -1e-6], [0.1 + 400e-6, 0.1 - 400e-6]) == pytest.approx(400.0)
    for bad in (([-1e-6, 1e-6], [1e-3, -1e-3]), ([1e-6, 1e-6], [0.0, 1e-3]), ([1e-6], [1e-3])):
        with pytest.raises(MeasureError):
            model.slope_resistance(*bad)


def test_bias_instance_by_port_name():
    new = model.ports(".subckt bias vdd vss top bot ibcp ibldo vpre\n.ends")
    old = model.ports(".subckt bias vdd vss ibcp ibldo vpre\n.ends")
    conn = {"vdd": "vdd", "vss": "0", "top": "t", "bot": "0", "ibcp": "i1", "ibldo": "i2", "vpre": "vp"}
    assert model.bias_line("b", new, conn) == "Xb vdd 0 t 0 i1 i2 vp bias"
    assert model.bias_line("b", ["vdd", "vss", "ibcp", "ibldo", "vpre", "bot", "top"], conn) == \
        "Xb vdd 0 i1 i2 vp 0 t bias"                                      # the block's order decides
    assert model.bias_line("b", old, conn) == "Xb vdd 0 i1 i2 vp bias"    # controls it lacks are left out
    for ports, c in ((new, {k: v for k, v in conn.items() if k != "bot"}),  # a port left open
                     (old, dict(conn, ibx="n1"))):                          # not a port of the block
        with pytest.raises(MeasureError):
            model.bias_line("b", ports, c)


def test_model_figures_pass_through():
    out = "# corner tt\nlock_us_n16 = 1.234\nmodel.rj_ps = 2.5e+00\ncoldstart_us = -0\n"
    assert model.model_figures(out) == [("lock_us_n16", 1.234), ("rj_ps", 2.5), ("coldstart_us", 0.0)]
    for bad in ("# nothing\n", "lock_us = nan\n", "lock_us = fast\n"):
        with pytest.raises(MeasureError):
            model.model_figures(bad)


def test_step_errors_reads_the_model_step_and_its_baseline(monkeypatch, tmp_path):
    class Proc:
        def __init__(self, out, rc=0):
            self.stdout, self.stderr, self.returncode = out, "", rc
    rows = ["k,e_ps"] + [f"{k},{-3.0 if k < 0 else (17.0 if k == 0 else -3.0 - 1.2 * 0.93 ** k)}"
                         for k in range(-16, 61)]
    monkeypatch.setattr(model.subprocess, "run", lambda *a, **kw: Proc("\n".join(rows) + "\n"))
    params = tmp_path / "model.params"
    base, e = model.step_errors(None, params)
    assert base == pytest.approx(-3.0e-12, abs=1e-18)
    assert e[0] == pytest.approx(17.0e-12, abs=1e-18) and e.size == 61
    for bad in ("k,e_ps\n", "k,e_ps\n0,1.0\n2,1.0\n", "k,e_ps\n" + "\n".join(f"{k},x" for k in range(-16, 61))):
        monkeypatch.setattr(model.subprocess, "run", lambda *a, **kw: Proc(bad))
        with pytest.raises(model.MeasureError):
            model.step_errors(None, params)
    monkeypatch.setattr(model.subprocess, "run", lambda *a, **kw: Proc("\n".join(rows), rc=1))
    with pytest.raises(model.SimError):
        model.step_errors(None, params)


def test_step_figures_are_left_out_when_the_loop_does_not_lock(monkeypatch, tmp_path):
    class Proc:
        stdout, stderr, returncode = "", "mdll_model: not locked: the step run's cold start did not lock", 3
    notes = []

    class B:
        def note(self, text):
            notes.append(text)
    monkeypatch.setattr(model.subprocess, "run", lambda *a, **kw: Proc())
    assert model.step_figures(B(), tmp_path / "model.params") == []
    assert notes and "did not lock" in notes[0]


def test_codes_changed_counts_each_differing_code():
    a = {16: {"band": 5, "trim": 20, "ltrim": 20}, 10: {"band": 22, "trim": 20, "ltrim": 20}}
    b = {16: {"band": 5, "trim": 19, "ltrim": 20}, 10: {"band": 21, "trim": 20, "ltrim": 18}}
    assert model.codes_changed(a, a) == 0
    assert model.codes_changed(a, b) == 3
    assert model.codes_changed(b, a) == 3
    assert model.codes_changed({}, a) == 6          # a run that calibrated nothing
    assert model.codes_changed({16: a[16]}, a) == 3


def test_codes_figures_compares_this_runs_file_with_the_committed_one(monkeypatch):
    """codes_figures reads both files through presets.model_codes; a cold start that does not lock counts
    all six codes."""
    committed = {16: {"band": 5, "trim": 20, "ltrim": 20}, 10: {"band": 22, "trim": 20, "ltrim": 20}}
    fresh = {16: {"band": 4, "trim": 20, "ltrim": 20}, 10: {"band": 22, "trim": 20, "ltrim": 20}}
    calls = []

    def codes(corner, ns, path=None):
        calls.append((corner, list(ns), path))
        return committed if path is None else fresh

    class B:
        corner = "tt"

        def note(self, text):
            pass

    monkeypatch.setattr(model.presets, "model_codes", codes)
    assert model.codes_figures(B(), "run.params") == [("codes_changed", 1)]
    assert calls == [("tt", [16, 10], None), ("tt", [16, 10], "run.params")]

    def unlocked(corner, ns, path=None):
        if path is None:
            return committed
        raise model.presets.CodesNotLocked("no lock")

    monkeypatch.setattr(model.presets, "model_codes", unlocked)
    assert model.codes_figures(B(), "run.params") == [("codes_changed", 6)]


# ---------------------------------------------------------------- the ring table over a few bands

T0, BIT_PS, PAIR_C = 210e-12, (8.8e-12, 18.0e-12, 36.2e-12, 72.0e-12, 142.0e-12), -3.6e8   # c in 1/s


def exact_period(band, t0=T0, bits=BIT_PS, c=PAIR_C):
    """A binary-weighted bank with a pair interaction: the form band_table assumes, so it must come out
    exactly."""
    on = [k for k in range(5) if band >> k & 1]
    return t0 + sum(bits[k] for k in on) + c * sum(bits[a] * bits[b] for n, a in enumerate(on) for b in on[n + 1:])


def measured_of(period, bands=model.RING_BANDS, points=(1.0, 1.3, 1.6)):
    """{band: [f at each vreg point]}: the bank's periods scaled down by each point's factor."""
    return {band: [s / period(band) for s in points] for band in bands}


@pytest.mark.parametrize("c", [PAIR_C, -PAIR_C, 0.0])
def test_ring_table_reproduces_a_binary_weighted_bank_exactly(c):
    """Every band of the bank, to 1e-12: a bit's period taken twice or a pair left out is far outside."""
    def period(band):
        return exact_period(band, c=c)
    table, measured = model.band_table(measured_of(period))
    assert measured == [0, 1, 2, 4, 8, 16, 31]
    for band in range(32):
        for got, s in zip(table[band], (1.0, 1.3, 1.6)):
            assert got == pytest.approx(s / period(band), rel=1e-12)
    # band 30 (all bits but bit 0) is interpolated: its pairs' correction is there, with its sign
    plain_sum = T0 + sum(BIT_PS[1:])
    assert 1 / table[30][0] - plain_sum == pytest.approx(c * sum(
        BIT_PS[a] * BIT_PS[b] for a in range(1, 5) for b in range(a + 1, 5)), rel=1e-9, abs=1e-20)


def test_ring_table_keeps_a_measured_band_as_measured():
    data = measured_of(exact_period)
    data[15] = [f * 1.01 for f in measured_of(exact_period, (15,))[15]]
    table, measured = model.band_table(data)
    assert 15 in measured and table[15] == data[15]
    assert table[14][0] == pytest.approx(1 / exact_period(14), rel=1e-12)


def test_ring_table_refuses_a_band_code_slip():
    """Band 4's deck run at band 8 (or the band bits read a factor 2 off): not binary-weighted."""
    data = measured_of(exact_period)
    data[4] = measured_of(exact_period, (8,))[8]
    with pytest.raises(MeasureError):
        model.band_table(data)
    data = measured_of(exact_period)
    data[2] = measured_of(exact_period, (1,))[1]
    with pytest.raises(MeasureError):
        model.band_table(data)


@pytest.mark.parametrize("band", [0, 1, 8, 16, 31])
def test_ring_table_refuses_a_missing_band(band):
    data = measured_of(exact_period)
    del data[band]
    with pytest.raises(MeasureError):
        model.band_table(data)


def test_ring_table_refuses_garbled_inputs():
    good = measured_of(exact_period)
    changes = (lambda d: d.__setitem__(8, [d[8][0], float("nan"), d[8][2]]),
               lambda d: d.__setitem__(8, d[8][:2]),                       # a vreg point short
               lambda d: d.__setitem__(16, [-f for f in d[16]]),
               lambda d: d.__setitem__(16, [0.0, 0.0, 0.0]),
               lambda d: d.__setitem__(1, list(d[0])),                    # a bit that does not slow the ring
               lambda d: d.__setitem__(31, list(d[16])),                  # all ones as fast as bit 4 alone
               lambda d: d.__setitem__(32, list(d[31])),                  # no such band
               lambda d: d.__setitem__(3.0, list(d[31])),
               lambda d: [d.__setitem__(k, []) for k in list(d)],
               lambda d: d.__setitem__(4, "fast"))
    for change in changes:
        data = {k: list(v) for k, v in good.items()}
        change(data)
        with pytest.raises(REFUSED):
            model.band_table(data)


def test_ring_table_refuses_a_band_31_far_off_the_sum_of_its_bits():
    data = measured_of(exact_period)
    data[31] = [f / 1.2 for f in data[31]]      # 20 % slower: the bits no longer add
    with pytest.raises(MeasureError):
        model.band_table(data)


def bank_with_linear_shares():
    """Periods (s) of bands 0, 16 and the bits at the five vreg points: T0 and band 16's added period bend
    with vreg, each bit's share of it is linear in vreg."""
    v = [0.30, 0.35, 0.40, 0.45, 0.50]
    t0 = [400e-12 - 300e-12 * (x - 0.3) + 500e-12 * (x - 0.3) ** 2 for x in v]
    d16 = [200e-12 - 150e-12 * (x - 0.3) + 300e-12 * (x - 0.3) ** 2 for x in v]
    share = {1: (0.060, 0.066), 2: (0.125, 0.120), 4: (0.25, 0.26), 8: (0.51, 0.49), 31: (1.82, 1.95)}
    periods = {0: t0, 16: [a + d for a, d in zip(t0, d16)]}
    for band, (s0, s1) in share.items():
        periods[band] = [a + (s0 + (s1 - s0) * (x - 0.3) / 0.2) * d for x, a, d in zip(v, t0, d16)]
    return v, periods


def test_share_fill_rebuilds_a_bank_with_linear_shares():
    v, periods = bank_with_linear_shares()
    exact = {band: [1 / t for t in ts] for band, ts in periods.items()}
    ends = {band: ([f[0], None, None, None, f[4]] if band not in (0, 16) else list(f)) for band, f in exact.items()}
    full, filled = model.share_fill(ends, v)
    assert sorted(filled) == [1, 2, 4, 8, 31] and filled[8] == [1, 2, 3]
    for band in exact:
        assert full[band] == pytest.approx(exact[band], rel=1e-12)
    # the middle point measured too: kept as measured, the others from the two points around them
    ends[4][2] = exact[4][2] * 1.01
    full, filled = model.share_fill(ends, v)
    assert filled[4] == [1, 3] and full[4][2] == exact[4][2] * 1.01
    assert full[4][1] != pytest.approx(exact[4][1], rel=1e-6)


def test_share_fill_refuses_what_it_cannot_interpolate():
    v, periods = bank_with_linear_shares()
    exact = {band: [1 / t for t in ts] for band, ts in periods.items()}

    def ends():
        return {band: ([f[0], None, None, None, f[4]] if band not in (0, 16) else list(f)) for band, f in exact.items()}
    for change in (lambda m: m[16].__setitem__(2, None),                 # band 16 not at every point
                   lambda m: m.__delitem__(0),
                   lambda m: m[2].__setitem__(4, None),                  # one point only
                   lambda m: m.__setitem__(2, [exact[2][0], exact[2][1], None, None, None]),   # 0.40-0.50 outside
                   lambda m: m[8].__setitem__(0, float("nan")),
                   lambda m: m[8].__setitem__(0, -1e9),
                   lambda m: m[1].__setitem__(0, exact[0][0] * 1.01),    # faster than band 0: a share below 0
                   lambda m: m[4].__setitem__(4, exact[16][4] / 2.5),    # 2.5 x band 16's added period
                   lambda m: m[4].pop(),                                 # a value short
                   lambda m: m.__setitem__(32, exact[4])):               # not a band code
        m = ends()
        change(m)
        with pytest.raises(MeasureError):
            model.share_fill(m, v)


def test_ring_deck_band_bits_are_the_codes_bits():
    """benches/ring_free.sp: each band-bit source's expression gives bit K of `band` (vdd = 1)."""
    import re
    text = (ROOT / "benches" / "ring_free.sp").read_text()
    found = {int(m[1]): m[2] for m in re.finditer(r"^Vb(\d)\s+bs\1\s+0\s+\{(.+)\}\s*$", text, re.M)}
    assert sorted(found) == [0, 1, 2, 3, 4]
    for band in range(32):
        for k, expr in found.items():
            got = eval(expr, {"__builtins__": {}}, {"vdd": 1.0, "band": band, "floor": math.floor})
            assert got == (band >> k) & 1, (band, k, expr)


# ---------------------------------------------------------------- the lock state (lock decks)

def ring_rows(f0=4.0e9, per_band=0.04, dlnf=2.5):
    """A ring table: band b runs f0 / (1 + per_band b) at 0.40 V, ln f linear in vreg (dlnf per volt)."""
    return {band: [f0 / (1 + per_band * band) * math.exp(dlnf * (v - 0.40)) for v in model.RING_VREGS]
            for band in range(32)}


def test_lock_vreg_solves_the_rings_curve():
    v = list(model.RING_VREGS)
    f = [3e9 * math.exp(2.0 * (x - 0.30)) for x in v]           # ln f linear: the cubic fits it exactly
    assert model.lock_vreg(v, f, 3e9 * math.exp(0.25)) == pytest.approx(0.425, abs=1e-9)
    assert model.lock_vreg(v, f, 3e9) == pytest.approx(0.30, abs=1e-9)
    assert model.lock_vreg(v, f, 2e9) is None                   # below the table's reach
    assert model.lock_vreg(v, f, 6e9) is None                   # above it
    for bad in ((v, f[::-1], 3.5e9), (v[:3], f[:3], 3.5e9), (v, f, float("nan")), (v, f[:4], 3.5e9),
                (v[::-1], f, 3.5e9), (v, [x if k != 2 else float("nan") for k, x in enumerate(f)], 3.5e9)):
        with pytest.raises(MeasureError):
            model.lock_vreg(*bad)


def test_kept_band_and_lock_state():
    t = ring_rows()                                              # band b: 4 GHz / (1 + 0.04 b) at 0.40 V
    # at vpre 0.40 V: the slowest band still at or above N f_ref: N = 16 -> band 0 (4.0 GHz), N = 10 ->
    # 4 / 2.5 = 1.6 -> 1 + 0.04 b <= 1.6 -> b = 15
    assert model.kept_band(t, 0.40, 16) == 0 and model.kept_band(t, 0.40, 10) == 15
    assert model.kept_band(t, 0.44, 16) == 2                     # 4.42 GHz at 0.44 V: 1 + 0.04 b <= 1.105
    assert model.kept_band(t, 0.30, 16) == 0                     # none that fast: band 0
    # the slowest band with a lock state: band b runs 4 / (1 + 0.04 b) e^0.25 GHz at 0.50 V, 2.5 GHz (N =
    # 10) for b <= 26.3: band 26; the fastest, band 0 (4 GHz at 0.40 V)
    assert model.inj_bands(t, 0.40) == ([0, 15, 26], 0)
    fast = ring_rows(f0=6.0e9)                                  # band 0 at 0.30 V: 4.67 GHz, past N = 16
    assert model.inj_bands(fast, 0.40)[0][0] == 5               # 6 e^-0.25 / (1 + 0.04 b) <= 4.0: b >= 4.2
    with pytest.raises(MeasureError):
        model.inj_bands(ring_rows(f0=1.0e9), 0.40)               # no band reaches 2.5 GHz
    # band 15 at vpre 0.40 V runs 2.5 GHz: N = 10 there; band 0 runs 4 GHz: N = 16 at 0.40 V
    n, v = model.lock_state(list(model.RING_VREGS), t[15], 0.40)
    assert n == 10 and v == pytest.approx(0.40, abs=1e-9)
    n, v = model.lock_state(list(model.RING_VREGS), t[0], 0.45)  # 4.53 GHz at vpre: N = 16 below vpre
    assert n == 16 and v == pytest.approx(0.40, abs=1e-9)
    # band 31 runs 1.78 GHz at 0.40 V: N = 10 (2.5 GHz) needs 0.40 + ln(2.5 / 1.786) / 2.5 = 0.5346 V,
    # outside the table; no N of 10-16 inside it either: refused
    with pytest.raises(MeasureError):
        model.lock_state(list(model.RING_VREGS), t[31], 0.40)


def test_inj_plan_places_each_edge_from_the_one_before():
    n, t16 = 16, 350e-12
    per = 1 / (n * model.F_REF)
    p, codes = model.inj_plan(n, t16, trims={2: 0, 4: 31}, timeout=True)
    w = [0.0] + [x * 1e-12 for x in model.INJ_WAITS_PS] + [0.0]
    assert codes == [16, 16, 0, 16, 31, 16]
    assert p["r0"] == pytest.approx(model.INJ_TREL + 2 * per + model.INJ_CAPTURE)
    for k in range(1, model.INJ_SKIP + 1):
        step = n * per + w[k] + model.INJ_D_EST + (model.INJ_MUX_SLOPE * (w[k - 1] - w[k]) if k > 1 else 0.0)
        assert p[f"r{k}"] - p[f"r{k - 1}"] == pytest.approx(step, abs=1e-16)
    assert p["tz0"] == pytest.approx(p["r1"] + 2e-9) and p["tz1"] == pytest.approx(p["r2"] + 2e-9)   # code 0: cycle 2
    assert p["to0"] == pytest.approx(p["r3"] + 2e-9) and p["to1"] == pytest.approx(p["r4"] + 2e-9)   # code 31: cycle 4
    half = 0.5 / model.INJ_GF
    for k in range(model.INJ_SKIP + 1):
        assert p[f"g{k}"] <= p[f"r{k}"] - 20e-12                   # the span holds the reference edge
        assert round(p[f"gw{k}"] / half, 6) == round(p[f"gw{k}"] / half)   # a whole number of half periods
    assert p[f"gw1"] > p[f"gw4"]                                  # a longer wait opens the window earlier
    assert p["gst"] < p["g0"] and p["ndiv"] == n
    q, _ = model.inj_plan(n, t16)                                 # no timeout: the stop right after the skip
    assert p["tstop"] - q["tstop"] == pytest.approx(n * per + model.INJ_TIMEOUT_SPAN, abs=2e-12)
    assert q["tz0"] > q["tstop"] and q["to0"] > q["tstop"]        # no trim code but 16
    for bad in (dict(n=9, t16=t16), dict(n=17, t16=t16), dict(n=16, t16=float("nan")), dict(n=16, t16=2e-9),
                dict(n=16, t16=t16, trims={2: 5}), dict(n=16, t16=t16, trims={5: 0}),
                dict(n=16, t16=t16, trims={2: 0, 3: 0}), dict(n=16, t16=t16, waits_ps=(10, 0))):
        with pytest.raises(MeasureError):
            model.inj_plan(**bad)


def lock_edges(n=12, per=300e-12, high=150e-12, rows=None, skip_seli=False, count_slip=None, drop=None,
               timeout=None, dref=170e-12, dp=260e-12, fbd=170e-12, dfb=40e-12):
    """Edges of a lock deck with known answers. rows: per injecting cycle (wait, mux, D, shift, code,
    trim moves: refd dr, fbv df). The ring: x1 falls every period, rises `high` before each fall; after an
    injected edge the first low half-period is longer by D (every later edge shifted); the window opens at
    the x1 rise before each N-th edge (win 10 ps later, seli 20 ps later in injecting windows); fb rises
    fbd + shift after it, fbv dfb (+ df) after fb; refd rises mux before the injected edge, the reference
    edge dref (+ dr) before refd, refp dp after the reference edge. Returns (edges, r, codes)."""
    rows = rows or [(44e-12, 52e-12, 1.1e-12, 0.30e-12, 16, 0, 0), (14e-12, 51e-12, 0.6e-12, 0.25e-12, 16, 0, 0),
                    (0.0, 50e-12, -0.4e-12, 0.10e-12, 16, 0, 0), (-14e-12, 49e-12, -1.2e-12, -0.2e-12, 16, 0, 0)]
    low = per - high
    x1r, x1f, rdr, rdf, sr, wr, wf, rpr, fbr, fvr, r = [], [], [], [], [], [], [], [], [], [], []
    codes = [16]
    t_inj = 2e-9                                                  # the capture's injected edge
    x1r.append(t_inj - 400e-12)
    x1f.append(t_inj)
    rdr.append(t_inj - 60e-12)
    rdf.append(t_inj + 220e-12)
    r.append(t_inj - 60e-12 - dref)
    wr.append(t_inj - 390e-12)
    wf.append(t_inj + 50e-12)
    sr.append(t_inj - 380e-12)
    d_prev = 3e-12
    for k, row in enumerate(rows + [None], 1):
        # the natural edges of the cycle: the first after the low half-period plus D
        n_here = n if count_slip != k else n - 1
        for m in range(1, n_here):
            rise = t_inj + low + d_prev + (m - 1) * per
            x1r.append(rise)
            x1f.append(rise + high)
        t_nat = t_inj + n * per + d_prev
        t_open = t_nat - high
        x1r.append(t_open)
        wr.append(t_open + 10e-12)
        if row is not None:
            w, mux, d, shift, code, dr, df = row
            t_new = t_nat + w
            x1f.append(t_new)
            wf.append(t_new + 50e-12)
            sr.append(t_open + 20e-12)
            rd = t_new - mux
            rdr.append(rd)
            rdf.append(rd + 280e-12)
            rk = rd - dref - dr
            r.append(rk)
            if drop != ("refp", k):
                rpr.append(rk + dp)
            fb = t_open + fbd + shift
            fbr.append(fb)
            fvr.append(fb + dfb + df)
            codes.append(code)
            t_inj, d_prev = t_new, d
        else:                                                     # the skip cycle: the ring's own edge
            x1f.append(t_nat)
            wf.append(t_nat + 50e-12)
            if skip_seli:
                sr.append(t_open + 20e-12)
            rd = t_nat - 50e-12
            rdr.append(rd)
            rdf.append(rd + 280e-12)
            r.append(rd - dref)
            rpr.append(rd - dref + dp)
            fbr.append(t_open + fbd)
            fvr.append(t_open + fbd + dfb)
            codes.append(16)
            x1r.append(t_nat + low)                               # the low half after it, free
            x1f.append(t_nat + per)
            if timeout is not None:                               # the next window, no reference
                t_o = t_nat + n * per - high
                x1r.append(t_o)
                wr.append(t_o + 10e-12)
                wf.append(t_o + 10e-12 + timeout)
                for m in range(3):
                    x1r.append(t_o + 10e-12 + timeout + 50e-12 + m * per)
    edges = {"x1": (sorted(x1r), sorted(x1f)), "refd": (rdr, rdf), "seli": (sorted(sr), []), "win": (sorted(wr), sorted(wf)),
             "fb": (fbr, []), "refp": (rpr, []), "fbv": (fvr, []), "x3": ([], [])}
    return edges, r, codes


def test_lock_cycles_read_back_the_known_answers():
    n, per, high = 12, 300e-12, 150e-12
    e, r, codes = lock_edges(n, per, high)
    cycles, skip = model.inj_cycles(e, r, codes, n, per)
    f = model.inj_figures(cycles, skip)
    # by ascending wait: the rows reversed
    assert f["wait"] == pytest.approx([-14e-12, 0.0, 14e-12, 44e-12], abs=1e-18)
    assert f["mux"] == pytest.approx([49e-12, 50e-12, 51e-12, 52e-12], abs=1e-18)
    assert f["d"] == pytest.approx([-1.2e-12, -0.4e-12, 0.6e-12, 1.1e-12], abs=1e-18)
    assert f["shift"] == pytest.approx([-0.2e-12, 0.10e-12, 0.25e-12, 0.30e-12], abs=1e-18)
    # e + tau = wait + fbv - refp = -high + fbd + shift + dfb + mux + dref - dp (lock_edges' sums)
    expect = [-150e-12 + 170e-12 + s + 40e-12 + m + 170e-12 - 260e-12
              for s, m in zip(f["shift"], f["mux"])]
    assert f["skew"] == pytest.approx(expect, abs=1e-18)
    assert f["high"] == pytest.approx(high) and f["low"] == pytest.approx(per - high)
    assert f["lsb"] is None and f["trim_path_fb"] is None
    assert f["width"] == pytest.approx(280e-12)


@pytest.mark.parametrize("path", ["fb", "refd"])
@pytest.mark.parametrize("order", [(0, 31), (31, 0)])
def test_trim_step_and_path_from_codes_0_and_31(path, order):
    n, per, lsb = 12, 300e-12, 1.4e-12
    base = [(44e-12, 52e-12, 1.1e-12, 0.3e-12), (14e-12, 51e-12, 0.6e-12, 0.25e-12), (0.0, 50e-12, -0.4e-12, 0.1e-12),
            (-14e-12, 49e-12, -1.2e-12, -0.2e-12)]
    code = {2: order[0], 4: order[1]}
    rows = []
    for k, (w, m, d, s) in enumerate(base, 1):
        c = code.get(k, 16)
        move = lsb * (c - 16)
        rows.append((w, m, d, s, c, move if path == "refd" else 0.0, move if path == "fb" else 0.0))
    e, r, codes = lock_edges(n, per, rows=rows)
    f = model.inj_figures(*model.inj_cycles(e, r, codes, n, per))
    assert f["lsb"] == pytest.approx(lsb, abs=1e-18) and f["trim_path_fb"] == int(path == "fb")
    # e + tau at trim 16: the code's part taken out, the same as without codes
    e0, r0, c0 = lock_edges(n, per, rows=[(w, m, d, s, 16, 0, 0) for w, m, d, s in base])
    f0 = model.inj_figures(*model.inj_cycles(e0, r0, c0, n, per))
    assert f["skew"] == pytest.approx(f0["skew"], abs=1e-18)


def test_trim_codes_that_move_neither_or_both_edges_are_refused():
    n, per = 12, 300e-12
    base = [(44e-12, 52e-12, 1.1e-12, 0.3e-12), (14e-12, 51e-12, 0.6e-12, 0.25e-12), (0.0, 50e-12, -0.4e-12, 0.1e-12),
            (-14e-12, 49e-12, -1.2e-12, -0.2e-12)]
    for dr, df in ((0.0, 0.0), (1.4e-12, 1.4e-12), (-1.4e-12, 0.0), (5e-12, 0.0)):
        rows = [(w, m, d, s, {2: 0, 4: 31}.get(k, 16), dr * ({2: 0, 4: 31}.get(k, 16) - 16),
                 df * ({2: 0, 4: 31}.get(k, 16) - 16)) for k, (w, m, d, s) in enumerate(base, 1)]
        e, r, codes = lock_edges(n, per, rows=rows)
        with pytest.raises(MeasureError):
            model.inj_figures(*model.inj_cycles(e, r, codes, n, per))


def test_lock_cycles_refuse_a_deck_that_is_not_what_it_means():
    n, per = 12, 300e-12
    for kw in (dict(skip_seli=True), dict(count_slip=2), dict(drop=("refp", 3))):
        e, r, codes = lock_edges(n, per, **kw)
        with pytest.raises(MeasureError):
            model.inj_cycles(e, r, codes, n, per)
    e, r, codes = lock_edges(n, per)
    e["seli"] = ([t for t in e["seli"][0] if not r[2] < t < r[2] + 1e-9], [])   # cycle 2 not injecting
    with pytest.raises(MeasureError):
        model.inj_cycles(e, r, codes, n, per)
    e, r, codes = lock_edges(n, per)
    e["refd"] = ([t for t in e["refd"][0] if not r[3] < t < r[3] + 1e-9], e["refd"][1])   # no refd in cycle 3
    with pytest.raises(MeasureError):
        model.inj_cycles(e, r, codes, n, per)
    with pytest.raises(MeasureError):
        model.inj_cycles(e, r[:-1], codes, n, per)                  # an edge short
    e, r, codes = lock_edges(n, per)
    codes = [0 if c == 16 else c for c in codes]                    # no cycle at trim 16
    with pytest.raises(MeasureError):
        model.inj_figures(*model.inj_cycles(e, r, codes, n, per))


def test_timeout_after_the_skip_cycle():
    n, per = 12, 300e-12
    e, r, codes = lock_edges(n, per, timeout=6.8e-9)
    _, skip = model.inj_cycles(e, r, codes, n, per)
    t, ok = model.inj_timeout(e, skip, per)
    assert t == pytest.approx(6.8e-9, abs=1e-15) and ok
    e2, _, _ = lock_edges(n, per)                                   # no window after the skip cycle
    with pytest.raises(MeasureError):
        model.inj_timeout(e2, skip, per)
    e["win"] = (e["win"][0], [x for x in e["win"][1] if x < skip["fall"] + per])   # the window never closes
    with pytest.raises(MeasureError):
        model.inj_timeout(e, skip, per)


def test_at_wait_and_at_band_known_answers():
    ws = [-14e-12, 0.0, 14e-12, 44e-12]
    ys = [-1.2e-12, -0.4e-12, 0.6e-12, 1.1e-12]
    assert model.at_wait(ws, ys, 7e-12) == pytest.approx(0.1e-12, abs=1e-20)
    assert model.at_wait(ws, ys, 100e-12) == pytest.approx(1.1e-12) and model.at_wait(ws, ys, -1e-9) == pytest.approx(-1.2e-12)
    tables = {4: {"wait": ws, "d": ys}, 22: {"wait": [-5e-12, 5e-12], "d": [2e-12, 3e-12]}}
    # band 16: two thirds of the way from band 4 to band 22, at wait 0: -0.4 + (2.5 + 0.4) * 12 / 18
    assert model.at_band(tables, "d", 16, 0.0) == pytest.approx(-0.4e-12 + 2.9e-12 * 12 / 18, abs=1e-20)
    assert model.at_band(tables, "d", 31, 0.0) == pytest.approx(2.5e-12) and model.at_band(tables, "d", 0, 0.0) == pytest.approx(-0.4e-12)
    for bad in ((ws[::-1], ys, 0.0), (ws, ys[:3], 0.0), (ws[:1], ys[:1], 0.0), (ws, [float("nan")] + ys[1:], 0.0)):
        with pytest.raises(MeasureError):
            model.at_wait(*bad)
    with pytest.raises(MeasureError):
        model.at_band({4: tables[4]}, "d", 16, 0.0)


def test_inj_values_take_the_tables_at_band_16_and_refuse_what_they_lack():
    n, per = 12, 300e-12
    e, r, codes = lock_edges(n, per, timeout=6.8e-9)
    cyc, skip = model.inj_cycles(e, r, codes, n, per)
    lo = model.inj_figures(cyc, skip)
    lo.update(band=4, n=16, vreg=0.41, deck="lock_b04", lsb=1.4e-12, trim_path_fb=1, timeout=6.8e-9, restart_ok=True)
    hi = {k: (list(v) if isinstance(v, list) else v) for k, v in lo.items()}
    hi.update(band=22, n=10, deck="lock_b22", d=[x + 2e-12 for x in lo["d"]], skew=[x - 1e-12 for x in lo["skew"]])
    values, sources = model.inj_values({4: lo, 22: hi}, 4)
    assert values["inj_band"] == [4, 22] and values["inj_d_s_b22"] == hi["d"]
    # band 16: two thirds of the way from 4 to 22, at wait 0 (one of the table's waits)
    assert values["halfper_d_s"] == pytest.approx(-0.4e-12 + 2e-12 * 12 / 18, abs=1e-20)
    assert values["skew_e16_s"] == pytest.approx(model.at_wait(lo["wait"], lo["skew"], 0.0) - 12 / 18 * 1e-12, abs=1e-20)
    assert values["trim_lsb_s"] == 1.4e-12 and values["trim_path_fb"] == 1 and values["win_timeout_s"] == 6.8e-9
    assert values["fb_shift16_s"] == pytest.approx(0.10e-12, abs=1e-20)     # both bands' shift: 0.10 ps at wait 0
    assert all(k in sources for k in values)
    base_v, base_s = complete()
    base_v = {k: v for k, v in base_v.items() if not k.startswith("inj_")}
    text = model.params_text(dict(base_v, **values), dict(base_s, **sources))   # the file takes them
    assert model.read_params(text)["inj_d_s_b22"] and "inj_mux_s_b00" not in text
    base_v.update(values)
    del base_v["inj_skew_s_b22"]                                   # a table band's list missing
    with pytest.raises(MeasureError):
        model.params_text(base_v, dict(base_s, **sources))
    for change in (lambda t: t[4].update(lsb=None), lambda t: t[4].pop("timeout"), lambda t: t[4].update(restart_ok=False),
                   lambda t: t[22].update(wait=[x + 20e-12 for x in t[22]["wait"]])):   # waits past the lock point
        t = {4: dict(lo), 22: dict(hi)}
        change(t)
        with pytest.raises(MeasureError):
            model.inj_values(t, 4)


def test_lock_deck_codes_bits_and_edges_are_the_parameters():
    """benches/model_lock.sp: band and N - 1 bits of their parameters, six reference edges, a span each."""
    import re
    text = (ROOT / "benches" / "model_lock.sp").read_text()
    bands = {int(m[1]): m[2] for m in re.finditer(r"^Vb(\d)\s+bb\1\s+0\s+\{(.+)\}\s*$", text, re.M)}
    ndiv = {int(m[1]): m[2] for m in re.finditer(r"^Vn(\d)\s+n\1\s+0\s+\{(.+)\}\s*$", text, re.M)}
    assert sorted(bands) == [0, 1, 2, 3, 4] and sorted(ndiv) == [0, 1, 2, 3]
    for band in range(32):
        for k, expr in bands.items():
            assert eval(expr, {"__builtins__": {}}, {"vdd": 1.0, "band": band, "floor": math.floor}) == (band >> k) & 1
    for n in range(10, 17):
        for k, expr in ndiv.items():
            assert eval(expr, {"__builtins__": {}}, {"vdd": 1.0, "ndiv": n, "floor": math.floor}) == ((n - 1) >> k) & 1
    for k in range(model.INJ_SKIP + 1):
        assert f"{{r{k}-12.65e-12}}" in text and f"gw{k}" in text
    assert "{r6" not in text


def test_wait_offset_moves_a_deck_whose_waits_miss_the_span():
    set_ = model.INJ_WAITS_PS                                    # 44, 14, 0, -14 by cycle
    assert model.wait_offset([(w + 2.0) * 1e-12 for w in set_]) == 0.0          # -12 .. 46: held
    assert model.wait_offset([(w + 28.0) * 1e-12 for w in set_]) == pytest.approx(28.0)   # 14 .. 72: low end missed
    assert model.wait_offset([(w - 12.0) * 1e-12 for w in set_]) == pytest.approx(-12.0)  # -26 .. 32: high end
    assert model.wait_offset([46e-12, 15e-12, 2e-12, -2e-12]) == pytest.approx(4.25)      # (2 + 1 + 2 + 12) / 4: -2 > -3
    for bad in ([1e-12] * 3, [float("nan"), 0.0, 0.0, 0.0], []):
        with pytest.raises(MeasureError):
            model.wait_offset(bad)
