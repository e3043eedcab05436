"""Wire loads doubled: every bench that gates a transistor row, at tt, ss and ff, with every local net's wire
load doubled (the corners' wire parameter at 2: every 0.15 fF wire capacitor of spice/ scales by it), and
the table of how each row's margin moves (doc/wire_doubling.md).

    python3 benches/wire2.py run [--out build/wire2] [--jobs 8] [--wire1 VALUES.csv]
    python3 benches/wire2.py report --wire1 VALUES.csv --wire1-run TEXT --wire2 OUT [--notes FILE]

run: the benches under `signoff sim signoff/mdll.toml ... --at wire=2` (the sign-off's own way to set a
corner parameter; it prints each row and writes spec/values.csv, and judges nothing for sign-off):
 1. model, ring, window and ldo at the three corners (out/a): the model bench measures every block at
    wire = 2 and writes its parameter file, and runs the logic's calibration on it;
 2. loop and ripple at the three corners (out/b) with MDLL_PARAMS_DIR at the model bench's parameter
    files of step 1 (presets.params_file), so that the codes the loop runs at are those the logic
    calibrates on the doubled loads, as on a chip; the model's step and lock-state figures the loop
    bench compares with come from the same files.
Without --wire1, the same benches run once more at wire = 1 (out/w1, the committed parameter files), so
that a clean clone has both columns. run writes out/run.txt (the commit, whether the tree differed from it,
the start and end) and exits 1 if any signoff sim exited non-zero (the report still comes out, with the
rows that have no figure marked so).

report: for each row whose bench ran and each corner it holds at, the limit, the figure at wire = 1 and at
wire = 2, the margin in both (the distance inside the limit in the row's unit: limit - figure under a
maximum, figure - limit over a minimum, the lesser of the two for a band; negative outside) and its
change; rows missed at wire = 1 carry their reason from signoff/pending. The table names its runs.
A values file that is missing, has no header or holds a line it can't read fails the report.
"""
import argparse
import csv
import datetime
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from spicerun import ROOT, help_asked

CONFIG = "signoff/mdll.toml"
STEP1 = ("model", "ring", "window", "ldo")
STEP2 = ("loop", "ripple")
BENCHES = STEP1 + STEP2
CORNERS = ("tt", "ss", "ff")
# the sign-off's own settings for CI's run (.ci/run): decks side by side within a bench
WORKERS = {"MODEL_WORKERS": "3", "MISMATCH_WORKERS": "4", "RIPPLE_WORKERS": "3"}


class ReportError(RuntimeError):
    """An input the report can't read."""


def rows():
    """The [[spec]] rows of the configuration and its limits file whose figure a bench of BENCHES prints:
    [{name, bench, min, max, unit, corners, about}], in the files' order."""
    out = []
    for path in (ROOT / "signoff" / "mdll.limits.toml", ROOT / CONFIG):
        with open(path, "rb") as stream:
            for spec in tomllib.load(stream).get("spec", []):
                bench = spec["figure"].split(".")[0]
                if bench in BENCHES:
                    out.append({"name": spec["name"], "bench": bench, "min": spec.get("min"),
                                "max": spec.get("max"), "unit": spec.get("unit", ""),
                                "corners": tuple(spec.get("corners", CORNERS)), "about": spec.get("about", "")})
    return out


def margin(value, lo=None, hi=None):
    """The distance of value inside its limits (negative outside): hi - value, value - lo, or the lesser."""
    if lo is None and hi is None:
        raise ReportError("a row with neither a minimum nor a maximum")
    if value is None or not math.isfinite(value):
        return None
    sides = ([value - lo] if lo is not None else []) + ([hi - value] if hi is not None else [])
    return min(sides)


def read_values(path):
    """{(row, corner): value} of a sign-off values.csv (row,where,value,unit,...): where is a corner name,
    with ' wire=2.0' after it in a run at wire = 2."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no values file {path}")
    with open(path, newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0][:3] != ["row", "where", "value"]:
        raise ReportError(f"{path}: no header row,where,value")
    found = {}
    for k, line in enumerate(table[1:], 2):
        if len(line) < 3:
            raise ReportError(f"{path}:{k}: {line!r} is not row,where,value")
        corner = line[1].split()[0] if line[1].strip() else ""
        try:
            value = float(line[2])
        except ValueError:
            raise ReportError(f"{path}:{k}: value {line[2]!r} is no number") from None
        found[(line[0], corner)] = value
    return found


def pending_reasons(path=ROOT / "signoff" / "pending"):
    """{row: reason} of the pending list's rows under mdll:spec:ROW*."""
    out = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("mdll:spec:"):
            key, _, reason = line.partition(" ")
            out[key.split(":")[2].rstrip("*")] = reason.strip()
    return out


def limit_text(row):
    lo, hi = row["min"], row["max"]
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    return f"at least {lo:g}" if lo is not None else f"at most {hi:g}"


def fmt(x, digits=4):
    return "no figure" if x is None else f"{x:.{digits}g}"


def table(specs, wire1, wire2):
    """The markdown table's lines and the rows missed at wire = 2 that were met at wire = 1."""
    lines = ["| Row | Corner | Limit | Unit | wire = 1 | wire = 2 | Margin at 1 | Margin at 2 | Change |",
             "|---|---|---|---|---|---|---|---|---|"]
    new_misses = []
    for row in specs:
        for corner in row["corners"]:
            v1, v2 = wire1.get((row["name"], corner)), wire2.get((row["name"], corner))
            m1, m2 = margin(v1, row["min"], row["max"]), margin(v2, row["min"], row["max"])
            change = fmt(m2 - m1, 3) if m1 is not None and m2 is not None else "-"
            lines.append(f"| {row['name']} | {corner} | {limit_text(row)} | {row['unit']} | {fmt(v1)} | "
                         f"{fmt(v2)} | {fmt(m1, 3)} | {fmt(m2, 3)} | {change} |")
            if m2 is not None and m2 < 0 and (m1 is None or m1 >= 0):
                new_misses.append((row["name"], corner))
    return lines, new_misses


def report(wire1_path, wire1_run, out, notes=None):
    """The text of doc/wire_doubling.md."""
    out = Path(out)
    wire1 = read_values(wire1_path)
    wire2 = {}
    for step in ("a", "b"):
        wire2.update(read_values(out / step / "spec" / "values.csv"))
    run = (out / "run.txt").read_text().strip() if (out / "run.txt").is_file() else "no run.txt"
    specs = rows()
    reasons = pending_reasons()
    lines, new_misses = table(specs, wire1, wire2)
    missed1 = sorted({r["name"] for r in specs for c in r["corners"]
                      if (m := margin(wire1.get((r["name"], c)), r["min"], r["max"])) is not None and m < 0})
    text = ["# Margins with every wire load doubled", "",
            "Generated by `benches/wire2.py report` (`make wire2`); do not edit by hand. Every local net's wire",
            "load of spice/ (the 0.15 fF capacitors, scaled by the corners' wire parameter) is doubled, and every",
            "bench that gates a transistor row runs at tt, ss and ff: " + ", ".join(BENCHES) + ". At wire = 2 the",
            "logic's codes come from the model bench's own parameter files at wire = 2 (the calibration on the",
            "doubled loads). The margin is the distance inside the limit in the row's unit (negative: outside).",
            "", f"- wire = 1: {wire1_run} ({Path(wire1_path).name})",
            f"- wire = 2: `make wire2`, {run}", "", *lines, ""]
    if missed1:
        text += ["Rows missed at wire = 1 (the pending list's reasons, in short):", ""]
        text += [f"- {name}: {reasons.get(name, 'no pending row')[:300]}" for name in missed1]
        text.append("")
    if new_misses:
        text += ["Met at wire = 1 and missed at wire = 2: " + ", ".join(f"{r} at {c}" for r, c in new_misses), ""]
    else:
        text += ["No row met at wire = 1 is missed at wire = 2.", ""]
    if notes is not None:
        if not Path(notes).is_file():
            raise ReportError(f"no notes file {notes}")
        text += [Path(notes).read_text().rstrip(), ""]
    return "\n".join(text)


def sim(benches, out, jobs, wire=None, env=None):
    cmd = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(CORNERS), "-j", str(jobs),
           "--out", str(out)]
    if wire is not None:
        cmd += ["--at", f"wire={wire}"]
    print(" ".join(cmd), flush=True)
    return subprocess.run(cmd, cwd=ROOT, env=dict(os.environ, **WORKERS, **(env or {}))).returncode


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode:
        return "no git commit"
    return f"commit {head.stdout.strip()}" + (" with local changes" if dirty.stdout.strip() else "")


def run(out, jobs, wire1=None):
    out = (ROOT / out).resolve() if not Path(out).is_absolute() else Path(out)
    if shutil.which("signoff") is None:
        sys.exit("wire2: the signoff command is missing")
    out.mkdir(parents=True, exist_ok=True)
    start = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    codes = [sim(STEP1, out / "a", jobs, wire=2)]
    params = out / "params"
    params.mkdir(exist_ok=True)
    for corner in CORNERS:
        got = out / "a" / "spec" / "model" / f"{corner}_wire_2.0" / "model.params"
        if got.is_file():
            shutil.copy(got, params / f"params_{corner}.txt")
        else:
            print(f"wire2: no parameter file {got}: the loop and ripple benches at {corner} can't run", file=sys.stderr)
            codes.append(1)
    codes.append(sim(STEP2, out / "b", jobs, wire=2, env={"MDLL_PARAMS_DIR": str(params)}))
    if wire1 is None:
        codes.append(sim(BENCHES, out / "w1", jobs))
        wire1 = out / "w1" / "spec" / "values.csv"
        label = f"`make wire2`'s own run at wire = 1, {commit()}"
    else:
        # make passes WIRE1_RUN empty when it is not given
        label = os.environ.get("WIRE1_RUN") or f"the sign-off run whose values are {wire1}"
    (out / "run.txt").write_text(f"{commit()}, {start} to {datetime.datetime.now():%Y-%m-%d %H:%M}, "
                                 f"signoff sim exit codes {codes}\n")
    doc = ROOT / "doc" / "wire_doubling.md"
    notes = ROOT / "doc" / "wire_doubling_notes.md"    # hand-kept notes on the rows that moved, if any
    doc.write_text(report(wire1, label, out, notes if notes.is_file() else None))
    print(f"wrote {doc.relative_to(ROOT)}")
    return 1 if any(codes) else 0


def main(argv):
    help_asked(__doc__, argv)
    p = argparse.ArgumentParser(prog="wire2.py")
    sub = p.add_subparsers(dest="what", required=True)
    r = sub.add_parser("run")
    r.add_argument("--out", default="build/wire2")
    r.add_argument("--jobs", type=int, default=8)
    r.add_argument("--wire1", default=os.environ.get("WIRE1") or None)
    q = sub.add_parser("report")
    q.add_argument("--wire1", required=True)
    q.add_argument("--wire1-run", required=True)
    q.add_argument("--wire2", required=True)
    q.add_argument("--notes")
    args = p.parse_args(argv or ["run"])
    try:
        if args.what == "run":
            return run(args.out, args.jobs, args.wire1)
        sys.stdout.write(report(args.wire1, args.wire1_run, args.wire2, args.notes))
        return 0
    except ReportError as err:
        print(f"wire2: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
