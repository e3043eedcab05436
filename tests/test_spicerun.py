"""Tests of spicerun's plain-deck writer: the includes pointed at the corner's files and the bench
script's parameters after the deck's defaults, which ngspice then takes."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spicerun  # noqa: E402
from spicerun import PLAIN_CELLS, PLAIN_HEADER, SimError, plain_text  # noqa: E402

DECK = f"""param test
{PLAIN_HEADER}
{PLAIN_CELLS}
.param a=1
.param b={{2*a}}
V1 x 0 {{b}}
R1 x 0 1k
.op
.control
run
let vx = v(x)
print vx
.endc
.end
"""


def write(tmp_path, text=DECK):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    return path


def test_plain_text_points_includes_and_sets_params_after_defaults(tmp_path):
    text = plain_text(write(tmp_path), "/h/head.spice", "/c/cells.spice", {"a": 5.0, "n": 16}, title="t")
    lines = text.splitlines()
    assert lines[0] == "t"
    assert '.include "/h/head.spice"' in lines and '.include "/c/cells.spice"' in lines
    assert PLAIN_HEADER not in text and PLAIN_CELLS not in text
    # the overrides come after the last default, in the order given
    assert lines.index(".param a=5") > lines.index(".param b={2*a}")
    assert lines.index(".param n=16") == lines.index(".param a=5") + 1


def test_ngspice_takes_the_scripts_value(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    # ngspice takes a parameter's last definition, and b = 2a follows it: 10 V, not 2 V (the default's)
    (tmp_path / "h.spice").write_text("* no models\n")
    (tmp_path / "c.spice").write_text("* no cells\n")
    text = plain_text(write(tmp_path), tmp_path / "h.spice", tmp_path / "c.spice", {"a": 5.0})
    (tmp_path / "run.sp").write_text(text)
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    assert spicerun.parse_values(out)["vx"] == pytest.approx(10.0)


def test_plain_text_refuses_garbled_decks_and_names(tmp_path):
    with pytest.raises(SimError):
        plain_text(tmp_path / "missing.sp", "h", "c")
    with pytest.raises(SimError):   # no include of the header
        plain_text(write(tmp_path, DECK.replace(PLAIN_HEADER + "\n", "")), "h", "c")
    with pytest.raises(SimError):   # the cells included twice
        plain_text(write(tmp_path, DECK.replace(PLAIN_CELLS, PLAIN_CELLS + "\n" + PLAIN_CELLS)), "h", "c")
    with pytest.raises(SimError):   # no .param line to follow
        plain_text(write(tmp_path, DECK.replace(".param a=1\n.param b={2*a}\n", "")), "h", "c", {"a": 1})
    with pytest.raises(SimError):   # a value where a name belongs
        plain_text(write(tmp_path), "h", "c", {"a=1 b": 2})


def test_plain_text_points_a_relative_include_at_the_decks_folder(tmp_path):
    (tmp_path / "behav").mkdir()
    deck = DECK.replace(".param a=1", '.include "behav/block.sp"\n.param a=1')
    text = plain_text(write(tmp_path, deck), "/h/head.spice", "/c/cells.spice")
    assert f'.include "{(tmp_path / "behav" / "block.sp").resolve()}"' in text.splitlines()
    assert '.include "behav/block.sp"' not in text


# ---- the one rule for a collapsed time step ----

def test_with_tran_step_sets_the_step_and_the_largest_step():
    text = "t\n.tran 5.000e-12 2.9605e-07 0 5.000e-12 uic\n.end\n"
    assert spicerun.tran_step(text) == 5e-12
    out = spicerun.with_tran_step(text, 3.5e-12)
    assert ".tran 3.500e-12 2.9605e-07 0 3.500e-12 uic\n" in out
    # a line without a largest step keeps its uic and gets no fourth field
    out = spicerun.with_tran_step("t\n.tran 5p 6n uic\n", 2e-12)
    assert ".tran 2.000e-12 6n uic\n" in out


def test_tran_step_refuses_a_deck_without_one_or_a_garbled_one():
    with pytest.raises(SimError):
        spicerun.tran_step("t\n.op\n.end\n")
    with pytest.raises(SimError):
        spicerun.tran_step("t\n.tran {tmax} 6n\n")
    with pytest.raises(SimError):
        spicerun.with_tran_step("t\n.op\n", 1e-12)


def test_on_smaller_steps_goes_on_only_past_a_collapse():
    seen, notes = [], []

    def collapse_twice(k, step):
        seen.append(step)
        if k < 2:
            raise SimError("doAnalyses: TRAN:  Timestep too small; time = 1.9e-09")
        return "ran", step

    assert spicerun.on_smaller_steps([5e-12, 4.1e-12, 3.3e-12], collapse_twice, notes.append) == ("ran", 3.3e-12)
    assert seen == [5e-12, 4.1e-12, 3.3e-12] and len(notes) == 2 and "4.100e-12" in notes[0]
    # a collapse at the last step, and any other failure at once, raise
    with pytest.raises(SimError, match="too small"):
        spicerun.on_smaller_steps([5e-12, 4e-12], lambda k, s: collapse_twice(0, s), notes.append)
    calls = []

    def other(k, step):
        calls.append(k)
        raise SimError("ngspice exit 1; Error: unknown subckt")

    with pytest.raises(SimError, match="unknown subckt"):
        spicerun.on_smaller_steps([5e-12, 4e-12], other, notes.append)
    assert calls == [0]
    with pytest.raises(SimError):
        spicerun.on_smaller_steps([], collapse_twice, notes.append)


class _Runs:
    """A bench whose runs fail as listed (None: the run goes through)."""
    def __init__(self, *errors):
        self.errors, self.calls, self.notes = list(errors), 0, []

    def run(self, path, want=(), stop=None):
        self.calls += 1
        err = self.errors.pop(0) if self.errors else None
        if err:
            raise SimError(err)
        return {}, "", 1.0

    def note(self, text):
        self.notes.append(text)


def test_run_smaller_steps_runs_a_deck_without_tran_as_it_is(tmp_path):
    deck = tmp_path / "op.sp"
    deck.write_text("t\n.op\n.end\n")
    b = _Runs(None)
    assert spicerun.run_smaller_steps(b, deck) == ({}, "", 1.0) and b.calls == 1
    # an operating point that fails otherwise raises as it was, not for the missing .tran
    with pytest.raises(SimError, match="singular"):
        spicerun.run_smaller_steps(_Runs("Error: singular matrix"), deck)


def test_run_smaller_steps_cuts_the_step_after_a_collapse(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("t\n.tran 5.000e-12 2.9605e-07 0 5.000e-12 uic\n.end\n")
    b = _Runs("Timestep too small", "Timestep too small", None)
    assert spicerun.run_smaller_steps(b, deck, tries=3)[2] == 1.0 and b.calls == 3
    assert ".tran 2.450e-12 2.9605e-07 0 2.450e-12 uic" in deck.read_text()
    deck.write_text("t\n.tran 5.000e-12 2.9605e-07 0 5.000e-12 uic\n.end\n")
    with pytest.raises(SimError, match="too small"):
        spicerun.run_smaller_steps(_Runs("Timestep too small", "Timestep too small"), deck, tries=2)
    assert ".tran 3.500e-12 2.9605e-07 0 3.500e-12 uic" in deck.read_text()


def test_run_smaller_steps_keeps_the_failure_of_a_deck_whose_step_it_cannot_read(tmp_path):
    deck = tmp_path / "p.sp"
    deck.write_text("t\n.tran {tmax} 6n uic\n.end\n")
    b = _Runs("doAnalyses: TRAN:  Timestep too small; time = 1e-10")
    with pytest.raises(SimError, match="Timestep too small"):
        spicerun.run_smaller_steps(b, deck)
    assert b.calls == 1 and deck.read_text() == "t\n.tran {tmax} 6n uic\n.end\n"
