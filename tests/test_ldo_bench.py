"""Tests of the regulator bench's measurements (benches/ldo.py): known answers, both orders, bad input."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ldo  # noqa: E402
from spicerun import SimError  # noqa: E402

F = np.logspace(4, 10, 601)


def one_pole(f0, gain=1.0):
    return gain / (1 + 1j * F / f0)


def test_bandwidth_of_one_pole_is_its_pole():
    assert ldo.bandwidth_hz(F, one_pole(40e6)) == pytest.approx(40e6, rel=0.01)
    assert ldo.bandwidth_hz(F, one_pole(80e6, gain=0.9)) == pytest.approx(80e6, rel=0.01)


def test_phase_margin_of_two_pole_loop():
    # T = A / ((1 + s/p1)(1 + s/p2)): crossover and margin computed exactly by bisection
    a, p1, p2 = 1000.0, 1e5, 200e6
    t = a / ((1 + 1j * F / p1) * (1 + 1j * F / p2))
    lo, hi = 1e6, 1e10
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        mag = a / abs((1 + 1j * mid / p1) * (1 + 1j * mid / p2))
        lo, hi = (mid, hi) if mag > 1 else (lo, mid)
    pm = 180 - math.degrees(math.atan(lo / p1) + math.atan(lo / p2))
    fc, got = ldo.phase_margin(F, t)
    assert fc == pytest.approx(lo, rel=0.01)
    assert got == pytest.approx(pm, abs=0.5)
    assert 60 < got < 70          # p2 twice as low gives ~52 deg, twice as high ~77


def test_phase_margin_refuses_a_loop_of_the_wrong_sign():
    t = 1000.0 / ((1 + 1j * F / 1e5) * (1 + 1j * F / 200e6))
    with pytest.raises(ValueError):
        ldo.phase_margin(F, -t)


def test_psrr_at_100_mhz():
    h = 0.01 * np.ones_like(F) * (1 + 0j)           # -40 dB flat
    assert ldo.psrr_db(F, h) == pytest.approx(40.0, abs=0.01)
    h2 = F / 1e10                                  # rises 20 dB/decade: 1e-2 at 100 MHz
    assert ldo.psrr_db(F, h2) == pytest.approx(40.0, abs=0.05)


def test_falls_below_needs_a_crossing():
    with pytest.raises(ValueError):
        ldo.falls_below(F, np.full(F.size, -10.0), -3.0)      # starts below
    with pytest.raises(ValueError):
        ldo.falls_below(F, np.full(F.size, 10.0), -3.0)       # never crosses


def test_garbled_axes_fail():
    with pytest.raises(ValueError):
        ldo.bandwidth_hz(F[::-1], one_pole(40e6))
    with pytest.raises(ValueError):
        ldo.bandwidth_hz(F, one_pole(40e6)[:-1])
    bad = one_pole(40e6)
    bad[5] = np.nan
    with pytest.raises(ValueError):
        ldo.bandwidth_hz(F, bad)


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 500e-9, 50001)
    tau = 10e-9
    v = 0.4 - 5e-3 * np.exp(-np.clip(t - 100e-9, 0, None) / tau) * (t >= 100e-9)
    # within 1 mV after tau*ln(5)
    assert ldo.settle_time(t, v, 100e-9, 300e-9, 1e-3) == pytest.approx(tau * math.log(5), rel=0.02)


def test_settle_time_refuses_an_unsettled_or_short_trace():
    t = np.linspace(0, 500e-9, 1001)
    with pytest.raises(ValueError):
        ldo.settle_time(t, np.sin(2 * np.pi * t / 20e-9), 100e-9, 300e-9, 1e-3)
    with pytest.raises(ValueError):
        ldo.settle_time(t[:5], t[:5], 0, 1e-9, 1e-3)


def test_break_loop_moves_only_the_sense_gate():
    text = ldo.subckt_text(ROOT / "spice" / "ldo.sp", "ldo")
    brk = ldo.break_loop(text)
    a, b = text.splitlines(), brk.splitlines()
    assert len(a) == len(b)
    changed = [(x, y) for x, y in zip(a, b) if x != y]
    assert len(changed) == 2
    assert changed[0][1].split()[:3] == [".subckt", "ldo_brk", "fb"]
    assert changed[1][1].split()[:3] == ["Nfb", changed[1][0].split()[1], "fb"]


def test_break_loop_fails_without_a_sense_device():
    with pytest.raises(SimError):
        ldo.break_loop(".subckt ldo vdd vss vref vreg ibias\nR1 vreg vss 1k\n.ends")
    with pytest.raises(SimError):
        ldo.break_loop(".subckt other a b\n.ends")


def test_read_table_refuses_garbled_data(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text(" frequency re_x\n 1 2\n 3 oops\n")
    with pytest.raises(SimError):
        ldo.read_table(p)
    p.write_text(" frequency re_x\n 1 2 3\n 4 5 6\n")
    with pytest.raises(SimError):
        ldo.read_table(p)
    with pytest.raises(SimError):
        ldo.read_table(tmp_path / "missing.txt")


def test_bias_instances_follow_the_bias_ports():
    # port order vdd vss top bot ibcp ibldo vpre; top low everywhere but the preset deck's copy 'tp' (vtop),
    # bot low everywhere
    text = (ROOT / "spice" / "bias.sp").read_text()
    ports = next(ln for ln in text.splitlines() if ln.lower().startswith(".subckt bias ")).split()[2:]
    assert ports == ["vdd", "vss", "top", "bot", "ibcp", "ibldo", "vpre"]
    tops = {}
    for deck in (ldo.ac_deck(""), ldo.step_deck(), ldo.spikes_deck(), ldo.preset_deck()):
        for line in deck.splitlines():
            if line.startswith("Xb") and line.split()[-1] == "bias":
                nets = line.split()[1:-1]
                assert len(nets) == len(ports), line
                tops[line.split()[0]] = nets[ports.index("top")]
                assert nets[ports.index("bot")] == "0", line
    assert tops.pop("Xb_tp") == "vdd"
    assert len(tops) > 20 and set(tops.values()) == {"0"}
