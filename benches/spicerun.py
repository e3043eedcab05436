"""Runs the project's ngspice decks, by hand (make BENCH CORNER=c) or as a command bench of signoff.

Every deck this module writes is a plain ngspice file that includes the corner's header (models,
temperature, vdd, rscale, cscale, wire) and the cells (the blocks of spice/). Under signoff the two are
$SIGNOFF_HEADER and $SIGNOFF_NETLIST; by hand they are written here from signoff/mdll.limits.toml with
the same lines, and ngspice's start-up file (one thread, the kit's BSIM-CMG through OSDI) goes to
build/spiceinit/. A deck left in its run folder runs again by hand with `ngspice -b NAME.sp` from there
(with SPICE_USERINIT_DIR set as `make spiceinit` prints).

A failed run is never a result: an ngspice error line, a non-zero exit, a missing end of the transient
or a figure that the caller asked for and the deck did not print raises SimError.
"""
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mdll.limits.toml"

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|"
                    r"^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit")
_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
_FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)


class SimError(RuntimeError):
    """A simulation that ran wrong or printed less than asked."""


REFUSED = (SimError, MeasureError)  # a failed run or a measurement that refused its input: exit 1


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER") or "tt"


def corners():
    """The corners of the limits file, by name: {name: dict}."""
    with open(LIMITS, "rb") as stream:
        return {c["name"]: c for c in tomllib.load(stream)["corner"]}


def header_text(name):
    """The header signoff writes for a corner, for hand runs."""
    every = corners()
    if name not in every:
        raise SimError(f"no corner {name!r} in {LIMITS.name}; there are {', '.join(every)}")
    c = every[name]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimError("PDK_ROOT is not set")
    lines = [f"* {name}", f".include {pdk}/asap7/models/ngspice/7nm_{c['process'].upper()}.pm",
             ".option seed=1", f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in c.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit():
    """ngspice's start-up file for hand runs; returns its folder."""
    folder = ROOT / "build" / "spiceinit"
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    # written whole under another name and renamed: a bench starting at the same moment never reads a
    # half-written file (it once read one without the osdi line: "Unknown model type bsimcmg_va")
    tmp = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    tmp.write_text(text)
    os.replace(tmp, folder / ".spiceinit")
    return folder


class Bench:
    """A run folder and the header and cells its decks include. nice > 0 runs its decks at that lower
    priority (nice(1)): signoff starts every bench at every corner at once, and the loop bench's lock runs
    are CI's longest chain, so the benches beside them give way (the results do not change)."""

    nice = 0

    def __init__(self, name):
        self.name = name
        self.corner = corner_name()
        if os.environ.get("SIGNOFF_DIR"):
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.cells = Path(os.environ["SIGNOFF_NETLIST"])
            self.env = dict(os.environ)
        else:
            self.folder = ROOT / "build" / "run" / f"{name}-{self.corner}"
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.header.write_text(header_text(self.corner))
            self.cells = self.folder / "cells.spice"
            self.cells.write_text("* every block of spice/\n" + "".join(
                f'.include "{p}"\n' for p in sorted((ROOT / "spice").glob("*.sp"))))
            self.env = dict(os.environ, SPICE_USERINIT_DIR=str(spiceinit()))
        self.params = self._params()
        self.log = open(self.folder / "bench.log", "a")

    def _params(self):
        """vdd and the corner parameters, as numbers, read from the header the decks include."""
        found = {}
        for line in self.header.read_text().splitlines():
            m = re.match(r"\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if m:
                found[m[1]] = float(m[2])
            m = re.match(r"\s*\.temp\s+([-+0-9.eE]+)", line)
            if m:
                found["temp"] = float(m[1])
        for need in ("vdd", "rscale", "cscale", "wire"):
            if need not in found:
                raise SimError(f"the header {self.header} sets no {need}")
        return found

    def note(self, text):
        print(text, file=self.log, flush=True)

    def deck(self, name, body, title=None):
        """Write NAME.sp in its own folder: title, header, cells, body and .end. Returns the deck's path."""
        return self.write_plain(f"{title or name} ({self.name} bench, corner {self.corner})\n"
                                f'.include "{self.header}"\n.include "{self.cells}"\n{body.strip()}\n.end\n', name)

    def plain(self, template, name, params=None, title=None):
        """Write NAME/NAME.sp from a plain deck of benches/ (template: its file name without .sp): its two
        includes of build/deck/ (PLAIN_HEADER, PLAIN_CELLS: the tt header and the cells that `make
        spiceinit` writes for hand runs) point to this bench's header and cells, and params ({name:
        value}) are written as .param lines after the deck's last .param line, so that they override its
        defaults (ngspice takes a parameter's last definition). Returns the deck's path."""
        return self.write_plain(plain_text(template, self.header, self.cells, params, title), name)

    def write_plain(self, text, name):
        """Write text as NAME/NAME.sp in the run folder. Returns its path."""
        sub = self.folder / name
        sub.mkdir(parents=True, exist_ok=True)
        path = sub / f"{name}.sp"
        path.write_text(text)
        return path

    def run(self, path, want=(), stop=None):
        """Run one deck with ngspice -b in its folder. Returns (values, log text, cpu seconds).

        want: names that must be printed as 'name = number'. stop: the transient's end time in seconds,
        which must be reached (ngspice can abort a run and still exit 0)."""
        path = Path(path)
        logpath = path.with_suffix(".log")
        t0 = time.time()
        with open(logpath, "w") as log:
            command = (["nice", "-n", str(self.nice)] if self.nice else []) + ["ngspice", "-b", path.name]
            proc = subprocess.Popen(command, cwd=path.parent, env=self.env,
                                    stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            _, status, usage = os.wait4(proc.pid, 0)
        cpu = usage.ru_utime + usage.ru_stime
        text = logpath.read_text(errors="replace")
        code = os.waitstatus_to_exitcode(status)
        self.note(f"{path.name}: exit {code}, cpu {cpu:.1f} s, wall {time.time() - t0:.1f} s")
        # one progress line a deck on standard error (signoff keeps it in the bench's log)
        print(f"{self.name} {self.corner}: {path.name}: exit {code}, cpu {cpu:.1f} s", file=sys.stderr, flush=True)
        errors = [ln.strip() for ln in text.splitlines() if _ERROR.search(ln)]
        if code != 0 or errors:
            raise SimError(f"{path}: ngspice exit {code}; {(errors or ['no error line'])[0][:200]}")
        values = parse_values(text)
        missing = [w for w in want if w.lower() not in values]
        if missing:
            raise SimError(f"{path}: no value for {', '.join(missing)} (see {logpath})")
        if stop is not None:
            reached = values.get("sim_end")
            if reached is None or reached < stop * (1 - 1e-6):
                raise SimError(f"{path}: the transient ended at {reached}, not {stop} s")
        return values, text, cpu

    def run_many(self, jobs, workers):
        """Run [(path, want, stop)] side by side, one ngspice thread each. Returns the results in order."""
        with ThreadPoolExecutor(max(1, workers)) as pool:
            futures = [pool.submit(self.run, *job) for job in jobs]
        return [f.result() for f in futures]


def step_collapsed(err):
    """Whether a failed run stopped because ngspice's time step collapsed ('Timestep too small')."""
    return "timestep too small" in str(err).lower()


def on_smaller_steps(steps, attempt, note):
    """The benches' one rule for a collapsed time step: attempt(k, step) with each largest step of steps
    in turn, the next only where the run before stopped on 'Timestep too small'; returns what the first
    attempt that ran through returns. Any other failure, or a collapse at the last step, raises. note(text)
    logs each retry (the failed run's folder and log stay as they are)."""
    steps = list(steps)
    if not steps:
        raise SimError("no largest time step to run at")
    for k, step in enumerate(steps):
        try:
            return attempt(k, step)
        except SimError as err:
            if not step_collapsed(err) or k == len(steps) - 1:
                raise
            note(f"{err}; again with a largest step of {steps[k + 1]:.3e} s")
    raise AssertionError("unreachable")


_TRAN = re.compile(r"^\.tran[ \t]+(\S+)[ \t]+(\S+)(.*)$", re.M | re.I)


def tran_step(text):
    """The first .tran line's step (s) of a deck's text; SimError where there is none or it is no number."""
    m = _TRAN.search(text)
    if not m:
        raise SimError("the deck has no .tran line")
    try:
        return float(m[1])
    except ValueError:
        raise SimError(f"the .tran step {m[1]!r} is not a number") from None


def with_tran_step(text, step):
    """text with its first .tran line's step, and its largest step where the line gives one (.tran tstep
    tstop tstart tmax ...), set to step."""
    m = _TRAN.search(text)
    if not m:
        raise SimError("the deck has no .tran line")
    rest = m[3].split()
    if len(rest) >= 2 and rest[0].lower() != "uic" and rest[1].lower() != "uic":
        rest[1] = f"{step:.3e}"
    line = " ".join([".tran", f"{step:.3e}", m[2]] + rest)
    return text[:m.start()] + line + text[m.end():]


def run_smaller_steps(b, path, want=(), stop=None, tries=3, factor=0.7):
    """b.run(path), and on a collapsed time step again with the deck's .tran step (and largest step)
    cut by factor, up to tries runs in all (on_smaller_steps). Returns b.run's (values, text, cpu) of the
    run that went through."""
    path = Path(path)
    try:
        return b.run(path, want, stop)
    except SimError as err:
        if tries < 2 or not step_collapsed(err):
            raise
        # only a deck whose transient stopped is read for its step (a deck without .tran never gets here);
        # a step that is no number (a plain deck's {tmax}) leaves the run's own failure standing
        try:
            first = tran_step(path.read_text())
        except SimError:
            raise err from None
        b.note(f"{path.name}: {err}; again with a largest step of {first * factor:.3e} s")

    def attempt(k, step):
        path.write_text(with_tran_step(path.read_text(), step))
        return b.run(path, want, stop)

    return on_smaller_steps([first * factor ** k for k in range(1, tries)], attempt,
                            lambda text: b.note(f"{path.name}: {text}"))


PLAIN_HEADER = '.include "../build/deck/header.spice"'
PLAIN_CELLS = '.include "../build/deck/cells.spice"'
_PARAM = re.compile(r"^\.param\s", re.I)


def plain_text(template, header, cells, params=None, title=None):
    """The text of a plain deck of benches/ (template: its name without .sp, or a Path) with its includes
    pointed at header and cells, its other relative includes at the deck's own folder, and params ({name:
    value}) after its last .param line. A deck without both include lines, or without a .param line where
    params are given, raises SimError."""
    path = template if isinstance(template, Path) else ROOT / "benches" / f"{template}.sp"
    if not path.exists():
        raise SimError(f"no plain deck {path}")
    lines = path.read_text().splitlines()
    for want, target in ((PLAIN_HEADER, header), (PLAIN_CELLS, cells)):
        found = [i for i, line in enumerate(lines) if line.strip() == want]
        if len(found) != 1:
            raise SimError(f"{path.name}: {len(found)} lines '{want}', not one")
        lines[found[0]] = f'.include "{target}"'
    for i, line in enumerate(lines):
        # a deck's own relative includes (a behavioural block beside it) point where the deck lies
        m = re.match(r'^\.include\s+"([^"/][^"]*)"\s*$', line.strip())
        if m and not m[1].startswith("../build/deck/"):
            lines[i] = f'.include "{(path.parent / m[1]).resolve()}"'
    if title:
        lines[0] = title
    if params:
        last = [i for i, line in enumerate(lines) if _PARAM.match(line)]
        if not last:
            raise SimError(f"{path.name}: no .param line to set {', '.join(params)} after")
        for key, value in params.items():
            if not re.fullmatch(r"[A-Za-z_]\w*", str(key)):
                raise SimError(f"{path.name}: '{key}' is no parameter name")
        block = ["* set by the bench script (overrides the defaults above)"]
        block += [f".param {k}={v:.9g}" if isinstance(v, float) else f".param {k}={v}" for k, v in params.items()]
        lines[last[-1] + 1:last[-1] + 1] = block
    return "\n".join(lines) + "\n"


def hand_files():
    """build/deck/header.spice (the tt corner) and build/deck/cells.spice (every block of spice/): what the
    plain decks of benches/ include when they run by hand from benches/ (`ngspice -b NAME.sp`)."""
    folder = ROOT / "build" / "deck"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text("tt"))
    (folder / "cells.spice").write_text("* every block of spice/\n" + "".join(
        f'.include "{p}"\n' for p in sorted((ROOT / "spice").glob("*.sp"))))
    return folder


END_MARK = 'let sim_end = time[length(time)-1]\necho "sim_end = $&sim_end"'
"""Control lines that print how far the transient got; Bench.run(stop=...) requires them."""


def parse_values(text):
    """{lower-case name: last value} of the lines 'name = number' in a log; a failed measure is left out."""
    failed = {(m[1] or m[2]).lower() for m in map(_FAILED.match, text.splitlines()) if m}
    found = {}
    for line in text.splitlines():
        m = _VALUE.match(line)
        if m:
            found[m[1].lower()] = float(m[2])
    return {k: v for k, v in found.items() if k not in failed}


def figure(name, value, digits=4):
    """Print one figure for signoff: 'name = number'."""
    if value is None or value != value:
        raise SimError(f"figure {name} has no value")
    print(f"{name} = {value:.{digits}g}", flush=True)


def must_raise(calls, error=REFUSED):
    """Each call must raise `error` (by default SimError or MeasureError, what entry() exits 1 on):
    garbled inputs that a measurement must refuse."""
    for call in calls:
        try:
            call()
        except error:
            continue
        raise AssertionError("a garbled input was accepted")


def help_asked(doc, argv=None):
    """-h or --help: print the script's description (its docstring) and exit 0, before anything runs."""
    if (sys.argv[1:] if argv is None else argv) in (["-h"], ["--help"]):
        print((doc or "no description").strip())
        sys.exit(0)


def entry(name, main, selftest=None):
    """A bench script's entry point: -h or --help prints its description; 'selftest' runs its own checks;
    otherwise main(), which exits 1 with the reason on SimError or MeasureError."""
    help_asked(sys.modules["__main__"].__doc__)
    if selftest is not None and sys.argv[1:] == ["selftest"]:
        selftest()
        sys.exit(0)
    try:
        main()
    except REFUSED as err:
        print(f"{name}: {err}", file=sys.stderr)
        sys.exit(1)


def main(argv):
    """python3 benches/spicerun.py header CORNER | spiceinit: files for hand runs (spiceinit: ngspice's
    start-up file, whose folder it prints, and build/deck/ for the plain decks of benches/)."""
    help_asked(main.__doc__, argv)
    if argv[:1] == ["header"] and len(argv) == 2:
        sys.stdout.write(header_text(argv[1]))
    elif argv == ["spiceinit"]:
        hand_files()
        print(spiceinit())
    else:
        sys.exit("usage: spicerun.py header CORNER | spiceinit")


if __name__ == "__main__":
    main(sys.argv[1:])
