"""The wire-doubling study's report (benches/wire2.py): margins with known answers, both orders where a worst
is picked, and inputs that are missing or garbled, which must fail."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import wire2  # noqa: E402


def test_margin_under_a_maximum_over_a_minimum_and_in_a_band():
    assert wire2.margin(3.0, hi=5.0) == pytest.approx(2.0)
    assert wire2.margin(8.0, hi=5.0) == pytest.approx(-3.0)        # outside: negative
    assert wire2.margin(-40.0, hi=-32.0) == pytest.approx(8.0)     # dBc: a sign swap would give -8
    assert wire2.margin(46.7, lo=40.0) == pytest.approx(6.7)
    assert wire2.margin(0.3, lo=-1.0, hi=1.0) == pytest.approx(0.7)   # the nearer side
    assert wire2.margin(-0.6, lo=-1.0, hi=1.0) == pytest.approx(0.4)
    assert wire2.margin(-1.5, lo=-1.0, hi=1.0) == pytest.approx(-0.5)
    assert wire2.margin(None, hi=1.0) is None
    with pytest.raises(wire2.ReportError):
        wire2.margin(1.0)


def write(path, text):
    path.write_text(text)
    return path


def test_values_read_by_corner_with_or_without_the_wire_tag(tmp_path):
    got = wire2.read_values(write(tmp_path / "v.csv", "row,where,value,unit,netlist\n"
                                  "static_error,tt,8.078,ps,configured\nstatic_error,ss wire=2.0,6.5,ps,configured\n"))
    assert got == {("static_error", "tt"): 8.078, ("static_error", "ss"): 6.5}


@pytest.mark.parametrize("text", ["", "name,corner,figure\nx,tt,1\n", "row,where,value\nx,tt,abc\n",
                                  "row,where,value\nx,tt\n"])
def test_a_garbled_values_file_fails(tmp_path, text):
    with pytest.raises(wire2.ReportError):
        wire2.read_values(write(tmp_path / "v.csv", text))


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(wire2.ReportError):
        wire2.read_values(tmp_path / "none.csv")


def test_the_table_shows_margins_their_change_and_new_misses_in_either_order():
    specs = [{"name": "a", "min": None, "max": 5.0, "unit": "ps", "corners": ("tt", "ss")}]
    w1 = {("a", "tt"): 4.0, ("a", "ss"): 6.0}
    w2 = {("a", "tt"): 6.0, ("a", "ss"): 4.5}
    lines, new = wire2.table(specs, w1, w2)
    assert "| a | tt | at most 5 | ps | 4 | 6 | 1 | -1 | -2 |" in lines
    assert "| a | ss | at most 5 | ps | 6 | 4.5 | -1 | 0.5 | 1.5 |" in lines
    assert new == [("a", "tt")]                          # ss was missed at wire = 1 already
    lines, new = wire2.table(specs, w2, w1)
    assert new == [("a", "ss")]


def test_a_row_without_a_figure_says_so():
    specs = [{"name": "a", "min": 1.0, "max": None, "unit": "", "corners": ("ff",)}]
    lines, new = wire2.table(specs, {("a", "ff"): 2.0}, {})
    assert "| a | ff | at least 1 |  | 2 | no figure | 1 | no figure | - |" in lines
    assert new == []


def test_every_gated_bench_row_is_in_the_study():
    names = {r["name"] for r in wire2.rows()}
    assert {"static_error", "ref_spur", "supply_dj", "range_low", "random_jitter", "r11_ldo_bandwidth",
            "r2_halfperiod_lock_point", "m2_model_agreement"} <= names
    assert not names & {"logic_bench", "logic_reset", "flow_route"}


def test_a_notes_file_that_is_named_but_missing_fails(tmp_path, monkeypatch):
    header = "row,where,value,unit,netlist\n"
    w1 = write(tmp_path / "w1.csv", header + "static_error,tt,8.0,ps,configured\n")
    for step in ("a", "b"):
        (tmp_path / step / "spec").mkdir(parents=True)
        write(tmp_path / step / "spec" / "values.csv", header + "static_error,tt wire=2.0,9.0,ps,configured\n")
    text = wire2.report(w1, "run one", tmp_path)
    assert "| static_error | tt | at most 5 | ps | 8 | 9 | -3 | -4 | -1 |" in text
    with pytest.raises(wire2.ReportError):
        wire2.report(w1, "run one", tmp_path, tmp_path / "no_notes.md")

