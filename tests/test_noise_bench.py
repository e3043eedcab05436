"""Tests of the noise bench's measurements (benches/noise.py): known answers (a kick response with known
shifts of both signs, an impulse sensitivity with a known integral, a PSD with known white and 1/f parts,
a noise spectrum split by device), and missing or garbled inputs, which must raise."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import SimError  # noqa: E402

T = 300e-12


def ring_edges(n_periods, shifts=(), kicks=(), settle_frac=0.5):
    """Six kinds of edge (one every T/6) of a ring; after each kick every later edge moves by its shift,
    but the edges in the first settle_frac x T after the kick move by a garbled amount (the ring settling)."""
    out = []
    for kind in range(6):
        t = kind * T / 6 + np.arange(n_periods) * T + 7e-12
        moved = t.copy()
        for tk, dt in zip(kicks, shifts):
            later = t > tk
            moved[later] += dt
            settling = later & (t < tk + settle_frac * T)
            moved[settling] += 0.37 * dt * np.sin(t[settling] * 1e11)    # not the final shift
        out.append(moved)
    return out


def test_kick_shifts_recovers_known_shifts_of_both_signs():
    kicks = [3.2 * T, 5.5 * T, 7.9 * T, 10.1 * T]
    shifts = [0.6e-12, -0.9e-12, 0.25e-12, -0.05e-12]
    ref = ring_edges(14)
    kicked = ring_edges(14, shifts, kicks)
    got = noise.kick_shifts(ref, kicked, kicks, settle=0.8 * T, guard=4e-12)
    assert got == pytest.approx(shifts, abs=1e-18)
    # the runs swapped: every shift changes sign
    back = noise.kick_shifts(kicked, ref, kicks, settle=0.8 * T, guard=4e-12)
    assert back == pytest.approx([-s for s in shifts], abs=1e-18)


def test_kick_shifts_reads_the_later_edges_not_the_settling_ones():
    kicks = [3.2 * T, 5.5 * T]
    shifts = [0.6e-12, -0.9e-12]
    ref, kicked = ring_edges(9), ring_edges(9, shifts, kicks)
    good = noise.kick_shifts(ref, kicked, kicks, settle=0.8 * T)
    early = noise.kick_shifts(ref, kicked, kicks, settle=0.0)      # takes the settling edges in too
    assert good == pytest.approx(shifts, abs=1e-18)
    assert abs(early[0] - shifts[0]) > 1e-15


def test_kick_shifts_refuses_garbled_runs():
    kicks = [3.2 * T, 5.5 * T]
    ref, kicked = ring_edges(9), ring_edges(9, [0.5e-12, 0.5e-12], kicks)
    short = [k[:-1] for k in kicked]
    bad = [lambda: noise.kick_shifts(ref, short, kicks, 0.8 * T),               # an edge missing
           lambda: noise.kick_shifts(ref, kicked[:5], kicks, 0.8 * T),          # a kind of edge missing
           lambda: noise.kick_shifts(ref, kicked, kicks[::-1], 0.8 * T),        # kicks out of order
           lambda: noise.kick_shifts(ref, kicked, [3.2 * T, 3.4 * T], 0.8 * T),  # no settled edge between
           lambda: noise.kick_shifts(ref, [k + 0.3 * T for k in kicked], kicks, 0.8 * T),  # edges don't pair
           lambda: noise.kick_shifts(ref, kicked, [0.01 * T], 0.8 * T),          # no edge before the kick
           lambda: noise.kick_shifts(ref, [np.where(k > 4 * T, np.nan, k) for k in kicked], kicks, 0.8 * T),
           lambda: noise.kick_shifts(None, kicked, kicks, 0.8 * T)]
    for call in bad:
        with pytest.raises(MeasureError):
            call()


def test_isf_sigma2_of_a_sine_sensitivity():
    # h = A sin(2 pi tau / T), S constant: integral of h^2 S/2 = A^2 S T / 4
    a, s = 1.5e3, 2e-23
    for k in (20, 33):
        ph = np.arange(k) * T / k
        got = noise.isf_sigma2(ph, T, a * np.sin(2 * np.pi * ph / T), np.full(k, s))
        assert got == pytest.approx(a * a * s * T / 4, rel=1e-9)
    # non-uniform phases: the trapezoid stays within 1 %
    ph = np.sort(np.random.default_rng(1).uniform(0, T, 40))
    got = noise.isf_sigma2(ph, T, a * np.sin(2 * np.pi * ph / T), np.full(40, s))
    assert got == pytest.approx(a * a * s * T / 4, rel=0.01)


def test_isf_sigma2_weighs_the_noise_where_the_sensitivity_is():
    # noise only while h is large against noise only while h is small: a large difference, right way round
    k = 40
    ph = np.arange(k) * T / k
    h = np.where(ph < T / 2, 2e3, 0.2e3)
    s_hi = np.where(ph < T / 2, 1e-23, 0.0)
    s_lo = np.where(ph < T / 2, 0.0, 1e-23)
    hi = noise.isf_sigma2(ph, T, h, s_hi)
    lo = noise.isf_sigma2(ph, T, h, s_lo)
    assert hi == pytest.approx(4e6 * 1e-23 / 2 * T / 2, rel=0.06)
    assert lo == pytest.approx(0.04e6 * 1e-23 / 2 * T / 2, rel=0.06)


def test_isf_hm1_is_the_dc_part():
    # h = A cos + B: only B survives; hm1 = (B sqrt(K) T / T)^2 = B^2 K, for either sign of B
    k, kf = 24, 3e-16
    ph = np.arange(k) * T / k
    for b_dc in (0.4e3, -0.4e3):
        h = 1.5e3 * np.cos(2 * np.pi * ph / T) + b_dc
        assert noise.isf_hm1(ph, T, h, np.full(k, kf)) == pytest.approx(b_dc ** 2 * kf, rel=1e-9)
    assert noise.isf_hm1(ph, T, 1.5e3 * np.cos(2 * np.pi * ph / T), np.full(k, kf)) < 1e-20 * kf


def test_isf_refuses_garbled_input():
    ph = np.arange(20) * T / 20
    bad = [lambda: noise.isf_sigma2(ph, T, np.ones(19), np.ones(20)),
           lambda: noise.isf_sigma2(ph, T, np.ones(20), -np.ones(20)),
           lambda: noise.isf_sigma2(ph + T, T, np.ones(20), np.ones(20)),       # phase outside the period
           lambda: noise.isf_sigma2(np.zeros(20), T, np.ones(20), np.ones(20)),  # all at one phase
           lambda: noise.isf_hm1(ph, T, np.ones(20), -np.ones(20)),
           lambda: noise.isf_hm1(ph, -T, np.ones(20), np.ones(20)),
           lambda: noise.isf_sigma2(ph, T, [float("nan")] * 20, np.ones(20))]
    for call in bad:
        with pytest.raises(MeasureError):
            call()


def test_white_and_flicker_of_a_known_psd():
    f = np.logspace(3, 9, 61)
    for white, hm1 in ((2e-16, 8e-12), (3e-23, 1e-17)):
        w, h = noise.white_and_flicker(f, white + hm1 / f)
        assert w == pytest.approx(white, rel=1e-6)
        assert h == pytest.approx(hm1, rel=1e-6)
    # no 1/f part at all
    w, h = noise.white_and_flicker(f, np.full(f.size, 5e-17))
    assert w == pytest.approx(5e-17) and h == pytest.approx(0.0, abs=1e-30)


def test_white_and_flicker_refuses_garbled_psds():
    f = np.logspace(3, 9, 61)
    bad = [lambda: noise.white_and_flicker(f, 2e-16 - 1e-12 / f),           # a negative 1/f part
           lambda: noise.white_and_flicker(f, np.zeros(f.size)),             # no white level
           lambda: noise.white_and_flicker(f[::-1], 2e-16 + 1e-12 / f),      # frequencies decreasing
           lambda: noise.white_and_flicker(f, (2e-16 + 1e-12 / f)[:-1]),     # lengths differ
           lambda: noise.white_and_flicker(np.logspace(3, 6, 31), np.full(31, 1e-16)),  # no white band
           lambda: noise.white_and_flicker(f, np.where(f > 1e6, np.nan, 1e-16))]
    for call in bad:
        with pytest.raises(MeasureError):
            call()


def spectrum(devices, f):
    """A noise1 table: per device its total and 1/f density (V/rtHz), and the output's total."""
    table = {"frequency": f}
    total = np.zeros_like(f)
    for name, (white, kf) in devices.items():
        fl = kf / f
        table[f"onoise_{name}"] = np.sqrt(white + fl)
        table[f"onoise_{name}_1overf"] = np.sqrt(fl)
        table[f"onoise_{name}_id"] = np.sqrt(white)
        total += white + fl
    table["onoise_spectrum"] = np.sqrt(total)
    return table


def test_device_noise_splits_white_and_flicker():
    f = np.logspace(3, 10, 29)
    dev = {"n.xr.nin2": (4e-24, 2e-19), "n.xr.nip2": (1e-24, 8e-19)}
    got = noise.device_noise(spectrum(dev, f))
    assert set(got) == set(dev)
    for name, (white, kf) in dev.items():
        assert got[name][0] == pytest.approx(white, rel=1e-9)
        assert got[name][1] == pytest.approx(kf, rel=1e-9)


def test_device_noise_refuses_parts_that_do_not_add_up():
    f = np.logspace(3, 10, 29)
    table = spectrum({"n.a": (4e-24, 2e-19), "n.b": (1e-24, 8e-19)}, f)
    table["onoise_spectrum"] = table["onoise_spectrum"] * 1.2
    bad = [lambda: noise.device_noise(table),
           lambda: noise.device_noise({"frequency": f, "onoise_spectrum": np.ones(f.size)}),   # no devices
           lambda: noise.device_noise({"onoise_spectrum": np.ones(3)}),
           lambda: noise.device_noise(spectrum({"n.a": (4e-24, 2e-19)}, np.logspace(3, 6, 13)))]  # no white band
    for call in bad:
        with pytest.raises(MeasureError):
            call()


def test_edge_sigma2_and_kt_p_floor():
    # (S/2) tau / I^2, either sign of the charging current
    for i in (50e-6, -50e-6):
        assert noise.edge_sigma2(2e-24, 10e-12, i) == pytest.approx(1e-24 * 10e-12 / 2.5e-9, rel=1e-12)
    assert noise.edge_sigma2(4e-24, 10e-12, 50e-6) == pytest.approx(2 * noise.edge_sigma2(2e-24, 10e-12, 50e-6))
    floor = noise.kt_p_floor(27.0, 100e-6, T)
    assert floor == pytest.approx(math.sqrt(8 / 3 * 1.380649e-23 * 300.15 / 100e-6 * T), rel=1e-12)
    assert noise.kt_p_floor(27.0, 400e-6, T) == pytest.approx(floor / 2, rel=1e-12)
    for call in (lambda: noise.edge_sigma2(1e-24, 0.0, 1e-6), lambda: noise.edge_sigma2(1e-24, 1e-12, 0.0),
                 lambda: noise.edge_sigma2(-1e-24, 1e-12, 1e-6), lambda: noise.kt_p_floor(27.0, 0.0, T),
                 lambda: noise.kt_p_floor(float("nan"), 1e-4, T)):
        with pytest.raises(MeasureError):
            call()


def test_crossing_and_linearity():
    t = np.linspace(0, 100e-12, 101)
    up = np.clip((t - 20e-12) / 40e-12, 0, 1) * 0.4
    assert noise.crossing(t, up, 0.2, 0.0) == pytest.approx(40e-12, rel=1e-9)
    assert noise.crossing(t, 0.4 - up, 0.04, 0.0, rising=False) == pytest.approx(56e-12, rel=1e-9)
    with pytest.raises(MeasureError):
        noise.crossing(t, up, 0.2, 0.0, rising=False)       # it never falls
    with pytest.raises(MeasureError):
        noise.crossing(t, up, 0.2, 50e-12)                  # no crossing after 50 ps
    assert noise.linearity([1.0, -2.0, 0.5], [1.02, -2.1, 0.5]) == pytest.approx(0.05)
    with pytest.raises(MeasureError):
        noise.linearity([0.0, 0.0], [0.0, 0.1])
    with pytest.raises(MeasureError):
        noise.linearity([1.0, 2.0], [1.0])


NETLIST = """
.subckt capbank n vss bb4 bb3 bb2 bb1 bb0
Nc0 c0 n c0 vss nmos_slvt l=120n nfin=28   ; LSB
Ns0 c0 bb0 vss vss nmos_slvt l=20n nfin=16
.ends capbank
.subckt ring vreg vss refd seli bb4 bb3 bb2 bb1 bb0 x1 x2 x3
Nip2 x2 x1 vreg vreg pmos_slvt l=40n nfin=96
Nin2 x2 x1 vss vss nmos_slvt l=40n nfin=64
Xk1 x1 vss g4 g3 g2 g1 g0 capbank
.ends ring
"""


def test_device_kind_walks_the_hierarchy():
    models = noise.netlist_models(NETLIST)
    models[""] = {"xr": "ring"}
    assert noise.device_kind(models, "n.xr.nip2") == "pmos"
    assert noise.device_kind(models, "n.xr.nin2") == "nmos"
    assert noise.device_kind(models, "n.xr.xk1.ns0") == "nmos"
    for path in ("n.xq.nin2", "n.xr.nzz", "n.xr.xk2.nc0"):
        with pytest.raises(MeasureError):
            noise.device_kind(models, path)


def test_instance_connects_ports_by_name():
    ports = noise.subckt_ports(NETLIST)
    line = noise.instance("Xk", "capbank", ports, {"n": "x1", "vss": "0", "bb4": "a", "bb3": "b", "bb2": "c",
                                                    "bb1": "d", "bb0": "e"})
    assert line == "Xk x1 0 a b c d e capbank"
    with pytest.raises(SimError):
        noise.instance("Xk", "capbank", ports, {"n": "x1", "vss": "0"})               # ports left open
    with pytest.raises(SimError):
        noise.instance("Xk", "nosuch", ports, {"n": "x1"})


def test_kick_pulses_carry_their_charge():
    text = noise.kick_pwl([100e-12, 400e-12], 0.5e-15)
    pts = [float(x) for x in text[4:-1].split()]
    t, i = np.array(pts[0::2]), np.array(pts[1::2])
    assert np.all(np.diff(t) >= 0)
    assert np.trapezoid(i, t) == pytest.approx(2 * 0.5e-15, rel=1e-9)


def test_kick_times_step_the_phase_on_the_reference_edges():
    rises = 5e-12 + np.arange(30) * T               # a reference run's x1 rises
    kicks, base = noise.kick_times(rises, T, range(4), warmup=3, spacing=2, k=4, width=4e-12)
    assert base == pytest.approx(rises[[3, 5, 7, 9]], abs=1e-21)
    assert kicks - base == pytest.approx(np.arange(4) * T / 4 + 4e-12, abs=1e-21)
    # every other phase, one kick every two periods from the same start (the linearity run)
    lin, lbase = noise.kick_times(rises, T, [0, 2], warmup=3, spacing=2, k=4, width=4e-12)
    assert lbase == pytest.approx(rises[[3, 5]], abs=1e-21)
    assert lin - lbase == pytest.approx([4e-12, T / 2 + 4e-12], abs=1e-21)
    assert lin[1] < kicks[2]                         # the linearity run is the shorter one
    for bad in (lambda: noise.kick_times(rises[:8], T, range(4), warmup=3, spacing=2, k=4),   # too short
                lambda: noise.kick_times(rises, T, [0, 4], k=4),                               # no phase 4
                lambda: noise.kick_times(rises, T, [-1], k=4),
                lambda: noise.kick_times(rises, T, [], k=4),
                lambda: noise.kick_times(rises[::-1], T, [0], k=4),                            # not increasing
                lambda: noise.kick_times(rises, -T, [0], k=4),
                lambda: noise.kick_times(rises, float("nan"), [0], k=4)):
        with pytest.raises(MeasureError):
            bad()


def test_selftest():
    noise.selftest()


def test_budget_view_of_known_parts():
    keys = {"noise_ring_sigma_c_s": 0.2e-12, "noise_ldo_white_v2_hz": 2e-16, "noise_ref_sigma_s": 0.3e-12}
    view = noise.budget_view(keys, 3.0, n=16, t_ref=4e-9)
    assert view["ring"] == pytest.approx(0.8e-12, rel=1e-12)
    assert view["regulator"] == pytest.approx(3.0 * math.sqrt(1e-16 * 4e-9), rel=1e-12)
    assert view["reference path"] == pytest.approx(0.3e-12)
    assert noise.budget_view(keys, -3.0, n=16, t_ref=4e-9)["regulator"] == view["regulator"]
    with pytest.raises(MeasureError):
        noise.budget_view({"noise_ring_sigma_c_s": 0.2e-12}, 3.0)
