"""Tests of the logic through d_cosim in the whole-loop deck (benches/cosim.py, tb/cosim/mdll_cosim.sv): the
deck's rewriting, the pre-roll clock, the events read from a raw file, and the built library in ngspice
on a deck whose analog blocks are stand-in sources (divov a 250 MHz square, sign low, wide as given)."""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cosim  # noqa: E402
import loopdeck  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import SimError, _ERROR  # noqa: E402

VDD = 0.7


def body(**kw):
    kw.setdefault("cycles", 4)
    return loopdeck.deck_body(transistors=(), **kw)[0]


# ---- the deck's rewriting ----

def test_cosim_body_replaces_the_static_sources_and_feeds_their_codes_msb_first():
    c = cosim.cosim_body(body(n=12, band=5, trim=22, ltrim=9), lock_count=8, so="/x/m.so")
    for net in cosim.STATIC_NETS + ("cp_en",):
        assert not re.search(rf"^V{net} ", c, re.M), net
        assert re.search(rf"^R{net} {net}_s {net} 1000$", c, re.M), net
    m = re.search(r"^Alogic \[([^\]]*)\] \[([^\]]*)\] cosim_ctrl$", c, re.M)
    ins, outs = m[1].split(), m[2].split()
    assert len(ins) == 31 and len(outs) == 28
    assert ins[:5] == ["lrst", "lclk", "ldivo", "lsign", "lwide"]
    # N - 1 = 11, band 5, trim 22, ltrim 9, lock count 8: each MSB first
    want = [1, 0, 1, 1] + [0, 0, 1, 0, 1] + [1, 0, 1, 1, 0] + [0, 1, 0, 0, 1] + [0, 0, 0, 1, 0, 0, 0]
    assert [int(p.rsplit("_", 1)[1]) for p in ins[5:]] == want
    for p in ins[5:]:
        assert re.search(rf"^A\w+ {p} {'cosim_hi' if p.endswith('_1') else 'cosim_lo'}$", c, re.M)
    assert outs[:4] == ["l_lock", "l_ref_lost", "l_inj_en", "l_cp_en"] and outs[-1] == "l_n0"
    assert 'simulation="/x/m.so"' in c
    save = re.search(r"^\.save .*$", c, re.M)[0]
    assert "v(lock)" in save and "v(inj_en)" in save and save.count("v(ref)") == 1


def _drop(text, pattern):
    return re.sub(pattern, "", text, flags=re.M)


@pytest.mark.parametrize("garble", [
    lambda b: _drop(b, r"^Vbb4 .*\n"),                                   # a code bit's source missing
    lambda b: _drop(b, r"^Rinj_en .*\n"),                                # its resistor missing
    lambda b: _drop(b, r"^Vcp_en .*\n"),                                 # the pump's enable missing
    lambda b: re.sub(r"^(Vinj_en inj_en_s vss) \S+$", r"\1 0.35", b, flags=re.M),   # not a level
    lambda b: re.sub(r"^(Vbb2 bb2_s vss) \S+$", r"\1 PWL(0 0 1n {vdd})", b, flags=re.M),  # a code that moves
    lambda b: re.sub(r"^(Rt0 t0_s t0) \S+$", r"\1 2000", b, flags=re.M),            # unequal resistors
    lambda b: re.sub(r"^(Vbb4 .*)$", r"\1\n\1", b, flags=re.M),          # driven twice
    lambda b: re.sub(r"^(Vn3 n3_s vss) \S+$", r"\1 0", b, flags=re.M),  # N = 8: outside 10-16
    lambda b: _drop(b, r"^\.save .*\n"),                                 # nothing saved
    lambda b: _drop(b, r"^Vref .*\n"),                                   # no reference
    lambda b: re.sub(r"^Vref .*$", lambda m: m[0].replace("{vdd}", "0"), b, flags=re.M),  # never rises
])
def test_cosim_body_refuses_a_garbled_deck(garble):
    with pytest.raises(SimError):
        cosim.cosim_body(garble(body()))


@pytest.mark.parametrize("count", [0, 128, 8.5])
def test_cosim_body_refuses_a_lock_count_outside_its_register(count):
    with pytest.raises(SimError):
        cosim.cosim_body(body(), lock_count=count)


def test_cosim_body_takes_the_flags_as_pwls_and_any_resistance_format():
    b = body(n=10, band=31, trim=0, ltrim=16)
    b = re.sub(r"^(Vdiv_rst div_rst_s vss) \S+$", r"\1 PWL(0 {vdd} 1n {vdd} 1.02n 0)", b, flags=re.M)
    b = re.sub(r"^(R\w+ \w+_s \w+) 1000$", r"\1 1000.0", b, flags=re.M)
    c = cosim.cosim_body(b, lock_count=20)
    assert "Vdiv_rst" not in c and re.search(r"^Rdiv_rst div_rst_s div_rst 1000$", c, re.M)
    ins = re.search(r"^Alogic \[([^\]]*)\]", c, re.M)[1].split()
    want = [1, 0, 0, 1] + [1, 1, 1, 1, 1] + [0, 0, 0, 0, 0] + [1, 0, 0, 0, 0] + [0, 0, 1, 0, 1, 0, 0]
    assert [int(p.rsplit("_", 1)[1]) for p in ins[5:]] == want


def test_ref_first_edge_reads_the_pwl():
    assert cosim.ref_first_edge(body()) == pytest.approx(5e-9, abs=1e-15)
    assert cosim.ref_first_edge(body(ref_first=7.5e-9, phase_ps=-40)) == pytest.approx(7.5e-9, abs=1e-15)


def _edges(pts):
    """(rises, falls) of a 0/1 PWL: the middle of each ramp."""
    rises, falls = [], []
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if v0 != v1:
            (rises if v1 else falls).append(0.5 * (t0 + t1))
    return np.array(rises), np.array(falls)


def test_preroll_holds_reset_then_gives_the_writes_idle_and_divwait_fast_then_one_reference_cycle():
    rst, clk = cosim.preroll_pwl(6e-9)
    rises, falls = _edges(clk)
    # 6 writes + the restart's Idle edge + 64 DivWait edges fast, then the edge that enters Capture
    assert rises.size == 72 and falls.size == 72
    assert np.allclose(np.diff(rises[:71]), 10e-12, rtol=0, atol=1e-15)
    assert rises[-1] == pytest.approx(2e-9, abs=1e-15)      # one reference period before the first edge
    assert falls[-1] == pytest.approx(4e-9, abs=1e-15)      # half a period before it: inj_en rises here
    assert falls[-2] == pytest.approx(2e-9 - 50e-12 - 5e-12, abs=1e-15)
    assert np.all(falls > rises)
    r_rise, r_fall = _edges(rst)
    assert r_fall.size == 0 and r_rise.size == 1                # reset from t = 0, released once
    assert r_rise[0] == pytest.approx(rises[0] - 5e-12, abs=1e-15)
    assert r_rise[0] == pytest.approx(1.235e-9, abs=1e-15)
    rises, falls = _edges(cosim.preroll_pwl(5e-9)[1])
    assert rises[-1] == pytest.approx(1e-9, abs=1e-15) and falls[-1] == pytest.approx(3e-9, abs=1e-15)


def test_preroll_refuses_a_first_edge_too_early():
    with pytest.raises(SimError):
        cosim.preroll_pwl(4.5e-9)


# ---- events from waveforms ----

def _square(t, rises, falls):
    """A 0..VDD wave with 20 ps linear ramps centred on the given edges."""
    v = np.zeros_like(t)
    for r in rises:
        v += np.clip((t - r) / 20e-12 + 0.5, 0, 1)
    for f in falls:
        v -= np.clip((t - f) / 20e-12 + 0.5, 0, 1)
    return VDD * v


def waves(lock_fall=None, inj=3e-9, cp=11.03e-9, lock=21.5e-9):
    t = np.arange(0, 30e-9, 1e-12)
    ref_r = 5e-9 + 4e-9 * np.arange(7)
    return {"time": t, "ref": _square(t, ref_r, ref_r + 2e-9), "inj_en": _square(t, [inj], []),
            "cp_en": _square(t, [cp], []), "vc_preset": VDD - _square(t, [inj], []),
            "lock": _square(t, [lock], [] if lock_fall is None else [lock_fall])}


def test_logic_events_known_answers():
    ev = cosim.logic_events(waves(), VDD)
    assert ev["inj_en"][0] == pytest.approx(3e-9, abs=0.5e-12) and ev["inj_en"][1] == 0
    assert ev["vc_preset"][0] == pytest.approx(3e-9, abs=0.5e-12) and ev["vc_preset"][1] == 0
    assert ev["cp_en"][0] == pytest.approx(11.03e-9, abs=0.5e-12) and ev["cp_en"][1] == 2
    assert ev["lock"][0] == pytest.approx(21.5e-9, abs=0.5e-12) and ev["lock"][1] == 5
    assert ev["lock_fell"] is False
    assert cosim.logic_events(waves(lock_fall=26e-9), VDD)["lock_fell"] is True


def test_logic_events_in_both_orders_and_a_static_level():
    ev = cosim.logic_events(waves(inj=14e-9, cp=3e-9), VDD)
    assert ev["inj_en"][1] == 3 and ev["cp_en"][1] == 0
    w = waves()
    w["inj_en"] = np.full_like(w["time"], VDD)      # the static deck's inj_en: high from the start
    w["lock"] = np.zeros_like(w["time"])            # never locked
    ev = cosim.logic_events(w, VDD)
    assert ev["inj_en"] is None and ev["lock"] is None and ev["lock_fell"] is False


@pytest.mark.parametrize("garble", [
    lambda w: w.pop("lock"),
    lambda w: w.pop("ref"),
    lambda w: w.__setitem__("time", w["time"][::-1].copy()),
    lambda w: w.__setitem__("cp_en", w["cp_en"][:-5]),
    lambda w: w.__setitem__("ref", np.zeros_like(w["time"])),
])
def test_logic_events_refuses_missing_or_garbled_waveforms(garble):
    w = waves()
    garble(w)
    with pytest.raises(MeasureError):
        cosim.logic_events(w, VDD)


def test_logic_events_refuses_a_bad_vdd_or_event_name():
    with pytest.raises(MeasureError):
        cosim.logic_events(waves(), float("nan"))
    with pytest.raises(MeasureError):
        cosim.logic_events(waves(), VDD, names=("inj_en", "ref_lost"))


def test_logic_events_refuses_a_missing_or_garbled_raw_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "none.raw")
    (tmp_path / "bad.raw").write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nBinary:\n\x00\x01")
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "bad.raw")


def test_a_build_that_leaves_no_library_raises():
    class Proc:
        returncode = 0
        stdout = "Can not find C++ source file verilator_shim.cpp"
        stderr = ""
    with pytest.raises(SimError):
        cosim.build(force=True, run=lambda *a, **k: Proc())


def _ev(inj=(3e-9, 0), cp=(11e-9, 2), pre=(3e-9, 0), lock=(781e-9, 194), fell=False):
    return {"inj_en": inj, "cp_en": cp, "vc_preset": pre, "lock": lock, "lock_fell": fell}


def test_logic_lock_known_answers():
    assert cosim.logic_lock(_ev(), 2, 64, 200)[0] == 1
    assert cosim.logic_lock(_ev(lock=(800e-9, 199)), 2, 64, 200)[0] == 1
    assert cosim.logic_lock(_ev(lock=None), 2, 64, 200)[0] == 0
    assert cosim.logic_lock(_ev(fell=True), 2, 64, 200)[0] == 0
    assert cosim.logic_lock(_ev(lock=(600e-9, 150)), 2, 20, 151)[0] == 1


@pytest.mark.parametrize("ev, capture, count, edges", [
    (_ev(), 2, 64, 194),                       # too short to decide: lock rises after edge 194 earliest
    (_ev(lock=None), 2, 20, 150),              # the same with a lock count of 20
    (_ev(cp=(15e-9, 3)), 2, 64, 200),          # the pump a cycle late against the deck's sequence
    (_ev(cp=(7e-9, 1)), 2, 64, 200),           # a cycle early
    (_ev(inj=(7e-9, 1)), 2, 64, 200),          # injection after the capture edge
    (_ev(inj=None), 2, 64, 200),               # a static inj_en: not the logic's
    (_ev(pre=(11e-9, 2)), 2, 64, 200),         # the preset released with the pump, not with injection
    ({"inj_en": (3e-9, 0)}, 2, 64, 200),       # events missing
])
def test_logic_lock_refuses_an_undecided_run_or_a_sequence_not_the_decks(ev, capture, count, edges):
    with pytest.raises(MeasureError):
        cosim.logic_lock(ev, capture, count, edges)


def test_lock_edge_counts_capture_settle_and_the_lock_count():
    assert cosim.lock_edge_expected(64) == 194 and cosim.lock_edge_expected(20) == 150


def test_the_wrapper_lints_clean_with_the_logic():
    proc = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "mdll_cosim"]
                          + [str(p) for p in cosim.sources()], capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0 and "%Warning" not in proc.stderr, proc.stderr[-2000:]


# ---- the built library in ngspice: the logic with stand-in analog blocks ----

@pytest.fixture(scope="module")
def so():
    return cosim.build()     # builds it when missing or older than a source; a failed build raises


def run_standin(folder, so, wide_fall=None, lock_count=8):
    """The cosim body of a N = 12 deck (band 5, trim 22, ltrim 9) with the blocks removed: divov a 250 MHz
    square, sign low, wide high until wide_fall (or low throughout). Returns the waveforms."""
    b, stop = loopdeck.deck_body(n=12, band=5, trim=22, ltrim=9, transistors=(), cycles=150, tmax=20e-12)
    text = cosim.cosim_body(b, lock_count=lock_count, so=so)
    keep = [ln for ln in text.splitlines() if not re.match(r"^(x|\.include|\.ic |Cckout|Cwin)", ln)]
    keep = [ln if not ln.startswith(".save") else
            ".save v(ref) v(lock) v(ref_lost) v(inj_en) v(cp_en) v(vc_preset) v(div_rst) v(cp_cal) "
            + " ".join(f"v({n})" for n in cosim.OUT_NETS[9:]) for ln in keep]
    wide = "Vwide wide vss 0" if wide_fall is None else \
        f"Vwide wide vss PWL(0 {{vdd}} {wide_fall:.6e} {{vdd}} {wide_fall + 20e-12:.6e} 0)"
    deck = ["cosim stand-in deck", ".param vdd=0.7 rscale=1 cscale=1 wire=1",
            "Vdivov divov_s vss PULSE(0 {vdd} 5.5n 20p 20p 2n 4n)", "Rdivov divov_s divov 1k",
            "Vsign sign vss 0", wide] + keep + [".end"]
    (folder / "standin.sp").write_text("\n".join(deck) + "\n")
    proc = subprocess.run(["ngspice", "-b", "standin.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=300)
    log = proc.stdout + proc.stderr
    errors = [ln for ln in log.splitlines() if _ERROR.search(ln)]
    assert proc.returncode == 0 and not errors, (errors or log)[:5]
    end = re.findall(r"^sim_end = (\S+)$", log, re.M)
    assert end and float(end[-1]) >= stop * (1 - 1e-6), "the transient did not reach its end"
    return measure.read_raw(folder / "loop.raw")


def _code(w, names):
    value = 0
    for name in names:
        level = w[name][-1]
        assert level < 0.05 * VDD or level > 0.95 * VDD, f"{name} at {level} V"
        value = 2 * value + int(level > VDD / 2)
    return value


def test_the_logic_runs_its_sequence_in_ngspice(tmp_path, so):
    w = run_standin(tmp_path, so)
    ev = cosim.logic_events(w, VDD)
    # inj_en and the preset's release at the pre-roll's falling edge, 3 ns, half a period before the
    # first reference edge (+ 3 ps of bridges and gate, half of the 10 ps output ramp)
    assert 3.0e-9 < ev["inj_en"][0] < 3.02e-9 and ev["inj_en"][1] == 0
    assert ev["vc_preset"][0] == pytest.approx(ev["inj_en"][0], abs=2e-12)
    # cp_en two reference cycles later: the reference's falling edge after its second rising edge (30 ps
    # late, as the deck's phase error puts every edge after the first), the static deck's cycle
    assert 11.03e-9 < ev["cp_en"][0] < 11.05e-9 and ev["cp_en"][1] == 2
    # wide low throughout: lock right after reference edge 130 + 8
    assert ev["lock"][1] == cosim.lock_edge_expected(8) == 138 and not ev["lock_fell"]
    edges = measure.edge_times(w["time"], w["ref"], VDD / 2).size
    assert cosim.logic_lock(ev, 2, 8, edges)[0] == 1
    # the codes written after reset reach the outputs, each bit in its place
    assert _code(w, [f"bb{i}" for i in range(4, -1, -1)]) == 5
    assert _code(w, [f"t{i}" for i in range(4, -1, -1)]) == 22
    assert _code(w, [f"lt{i}" for i in range(4, -1, -1)]) == 9
    assert _code(w, [f"n{i}" for i in range(3, -1, -1)]) == 11
    assert np.max(w["ref_lost"]) < 0.05 * VDD and np.max(w["cp_cal"]) < 0.05 * VDD
    assert w["div_rst"][-1] < 0.05 * VDD


def test_lock_counts_from_the_last_wide_cycle(tmp_path, so):
    # wide falls 1 ns after reference edge 140 (5 ns + 139 periods + the 30 ps phase): the capture at
    # that edge's falling edge is the first low one, and lock comes 8 edges later, after edge 148
    w = run_standin(tmp_path, so, wide_fall=5e-9 + 139 * 4e-9 + 30e-12 + 1e-9)
    ev = cosim.logic_events(w, VDD)
    assert ev["lock"][1] == 148 and not ev["lock_fell"]
