"""Tests of the window bench's measurements (benches/window.py): known answers, worst picks in both orders,
garbled or missing input."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import window  # noqa: E402
from spicerun import SimError  # noqa: E402


def square(period, high, n, dt=1e-12, lo=0.0, hi=0.4):
    """Ideal square wave sampled every dt: high for `high` of each period."""
    t, v = [], []
    k = 0
    while k * dt < n * period:
        x = k * dt
        t.append(x)
        v.append(hi if (x % period) < high else lo)
        k += 1
    return t, v


def test_crossings_known_edges():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 0.4, 0.4, 0.0, 0.0]
    rises, falls = window.crossings(t, v, 0.2)
    assert rises == pytest.approx([0.5])
    assert falls == pytest.approx([2.5])


def test_crossings_rejects_missing_wave():
    with pytest.raises(SimError):
        window.crossings([0.0], [0.0], 0.2)
    with pytest.raises(SimError):
        window.crossings([0.0, 1.0], [0.0], 0.2)


def test_pulses_widths_and_levels():
    # high 3 ps, low 7 ps: a swapped edge or a factor of 2 would show
    rises, falls = [0.0, 10.0, 20.0], [3.0, 13.0]
    got = window.pulses(rises, falls)
    assert got == [(0.0, 3.0, True), (3.0, 10.0, False), (10.0, 13.0, True), (13.0, 20.0, False)]


def test_free_halves_of_a_square_wave():
    t, v = square(200e-12, 80e-12, 8)
    r, f = window.crossings(t, v, 0.2)
    hi, lo = window.free_halves(window.pulses(r, f), 0.0)
    assert hi == pytest.approx(80e-12, abs=1e-12)
    assert lo == pytest.approx(120e-12, abs=1e-12)


def test_free_halves_needs_periods():
    with pytest.raises(SimError):
        window.free_halves([(0.0, 1.0, True)], 0.0)


def test_named_keys_a_run_in_order():
    assert window.named("inj_n16_b0", [2e-12, -1e-12]) == {"inj_n16_b0 #0": 2e-12, "inj_n16_b0 #1": -1e-12}
    assert list(window.named("free_b16", [3.0, 1.0, 2.0])) == ["free_b16 #0", "free_b16 #1", "free_b16 #2"]
    assert window.named("free_b0", []) == {}


@pytest.mark.parametrize("values", [[0.5e-12, -2e-12, 1e-12], [-2e-12, 1e-12, 0.5e-12]])
def test_worst_note_keeps_sign_and_says_none(values):
    assert window.worst_note(values) == "-2.000 ps"
    assert window.worst_note([]) == "none"


def test_agreement_margin_rise_inside_span():
    # x3 fell at 0, rises at 100; refd low throughout: a seli rise at 30 has 30 behind and 70 ahead
    x3 = ([100.0], [0.0])
    refd = ([], [])
    assert window.agreement_margin(30.0, True, x3, refd) == pytest.approx(30.0)
    assert window.agreement_margin(80.0, True, x3, refd) == pytest.approx(20.0)


def test_agreement_margin_negative_when_x3_already_high():
    x3 = ([100.0], [0.0])
    assert window.agreement_margin(110.0, True, x3, ([], [])) == pytest.approx(-10.0)


def test_agreement_margin_fall_ends_at_refd_fall():
    # for a fall both must be high: x3 high from 100 to 300, refd high from 150 to 200
    x3 = ([100.0], [300.0])
    refd = ([150.0], [200.0])
    assert window.agreement_margin(170.0, False, x3, refd) == pytest.approx(20.0)
    assert window.agreement_margin(190.0, False, x3, refd) == pytest.approx(10.0)


def test_div_counts_right_and_wrong():
    per, n = 250e-12, 10
    t, ck = square(per, per / 2, 3 * n + 2)
    # arm high for one period in n, rising 60 ps after a falling clock edge (well before the next rise)
    arm = [0.4 if ((x - per / 2 - 60e-12) % (n * per)) < per else 0.0 for x in t]
    divo = [0.4 if ((x - per / 2 - 60e-12) % (n * per)) < 3 * per else 0.0 for x in t]
    assert window.div_counts(t, ck, arm, divo, 0.2, n)
    assert not window.div_counts(t, ck, arm, divo, 0.2, n + 1)
    # arm that changes 10 ps before a clock rise: too late for the window
    late = [0.4 if ((x - per + 10e-12) % (n * per)) < per else 0.0 for x in t]
    assert not window.div_counts(t, ck, late, divo, 0.2, n)


def test_read_waves_rejects_garbled(tmp_path):
    good = tmp_path / "w.txt"
    good.write_text("time v(x1) v(x3) v(refd) v(seli) v(win) v(fb)\n0 0 0 0 0 0 0\n1 1 1 1 1 1 1\n")
    assert window.read_waves(good)["x1"] == [0.0, 1.0]
    bad = tmp_path / "b.txt"
    bad.write_text("time v(x1) v(x3) v(refd) v(seli) v(win) v(fb)\n0 0 0 0\n")
    with pytest.raises(SimError):
        window.read_waves(bad)
    short = tmp_path / "s.txt"
    short.write_text("time v(x1)\n0 0\n")
    with pytest.raises(SimError):
        window.read_waves(short)
    with pytest.raises(SimError):
        window.read_waves(tmp_path / "missing.txt")


def lock_result(x1_offsets, edges, dev_at, captured=True):
    return {"captured": captured, "x1_offsets": x1_offsets, "inj_edges": edges, "dev_at": dev_at}


def test_lock_point_devs_keeps_only_after_the_capture():
    # capture at 1 ns (its low half +6 ps is left out), lock edges at 5 and 9 ns, 2 ps and -3 ps late
    dev_at = [(1.0e-9, 6e-12), (1.2e-9, 0.1e-12), (5.0e-9, 0.8e-12), (5.2e-9, -0.2e-12), (9.0e-9, -0.5e-12)]
    res = lock_result([900e-12, 2e-12, -3e-12], [1.0e-9, 5.0e-9, 9.0e-9], dev_at)
    assert window.lock_point_devs(res, 5e-12) == pytest.approx([0.8e-12, -0.2e-12, -0.5e-12])


@pytest.mark.parametrize("late", [[6e-12, 1e-12], [1e-12, -6e-12], [1e-12, None]])
def test_lock_point_devs_refuses_an_edge_off_the_lock_point(late):
    # an injected edge 6 ps from the natural one (either sign, either place) or a missing one: refused
    res = lock_result([900e-12] + late, [1.0e-9, 5.0e-9, 9.0e-9], [(5.0e-9, 0.8e-12)])
    with pytest.raises(SimError):
        window.lock_point_devs(res, 5e-12)


def test_lock_point_devs_refuses_missing_input():
    with pytest.raises(SimError):
        window.lock_point_devs(lock_result([900e-12, 1e-12], [1.0e-9, 5.0e-9], [(1.0e-9, 6e-12)]), 5e-12)
    with pytest.raises(SimError):
        window.lock_point_devs(lock_result([900e-12], [1.0e-9], [(1.0e-9, 6e-12)]), 5e-12)
    with pytest.raises(SimError):
        window.lock_point_devs(lock_result([900e-12, 1e-12], [1.0e-9, 5.0e-9], [(5.0e-9, 1e-12)], False),
                               5e-12)
