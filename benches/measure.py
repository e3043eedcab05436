"""Measurements of the loop run, from its waveforms: edge times, cycle counts, the injected-edge error,
the lock rule, the static error, the reference spur and the power; and what every bench uses to check
its numbers and pick a figure's worst case (finite, worst_max, worst_min, worst_abs).

Every function raises MeasureError on a missing, empty, garbled or too short input: a figure is never
made from less than it needs.

Signs and definitions:
- injected_error: per reference cycle, the period of x1 (falling edge to falling edge) that ends on the
  injected edge, minus the mean of the other N-1 periods of that cycle. A ring that runs fast waits for
  the reference, so its injected period is the long one: positive = ring fast. Over a cycle of N periods
  that spans one reference period, e = T_ref - N*T_ring.
- spur_dbc: the largest sideband at f_out +- k*f_ref, k = 1..kmax (default N//2, the sidebands nearer the
  carrier than DC or its second harmonic), relative to the carrier, of a square wave rebuilt from the
  output's edge times over an integer number of reference cycles. Its Fourier coefficients are computed
  exactly from the edge times at the FFT's bins, which is the FFT of the rebuilt wave sampled infinitely
  finely (no grid of sample times adds error).
"""
import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """An input that a measurement cannot use."""


def _array(x, name, least=1):
    """A finite 1-D float array of at least `least` values, or MeasureError."""
    if x is None:
        raise MeasureError(f"{name} is missing")
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as err:
        raise MeasureError(f"{name} is not a list of numbers: {err}") from None
    if a.ndim != 1:
        raise MeasureError(f"{name} is not one-dimensional")
    if a.size < least:
        raise MeasureError(f"{name} has {a.size} values, fewer than {least}")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name} holds a value that is not a finite number")
    return a


def _number(v):
    """True for a finite int or float; a bool is not a number here."""
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def finite(values, what):
    """The values as a list, each a finite number; none at all, or any other value, raises."""
    values = [] if values is None else list(values)
    if not values:
        raise MeasureError(f"{what}: no values")
    for v in values:
        if not _number(v):
            raise MeasureError(f"{what}: value {v!r} is not a finite number")
    return values


def _named(named, what):
    """A non-empty {key: finite number} dict, or MeasureError."""
    if not isinstance(named, dict) or not named:
        raise MeasureError(f"{what}: {named!r} is not a non-empty dict of named values")
    for key, v in named.items():
        if not _number(v):
            raise MeasureError(f"{what}: {key} = {v!r} is not a finite number")
    return named


def worst_max(named):
    """(key, value) of the largest value of a {key: number} dict."""
    key = max(_named(named, "worst_max"), key=named.get)
    return key, named[key]


def worst_min(named):
    """(key, value) of the smallest value of a {key: number} dict."""
    key = min(_named(named, "worst_min"), key=named.get)
    return key, named[key]


def worst_abs(named):
    """(key, value) of the value of largest magnitude of a {key: number} dict, its sign kept."""
    key = max(_named(named, "worst_abs"), key=lambda k: abs(named[k]))
    return key, named[key]


def _increasing(a, name):
    if np.any(np.diff(a) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return a


def read_raw(path):
    """Read an ngspice raw file (binary or ascii, real data, first plot): {name: array}.

    Names are lower case; v(x) is also given as x, and a source's branch current vname#branch as
    i(vname)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file {path}")
    data = path.read_bytes()
    if not data:
        raise MeasureError(f"{path} is empty")
    names, npoints, nvars, pos, kind = [], None, None, 0, None
    while pos < len(data):
        end = data.find(b"\n", pos)
        if end < 0:
            raise MeasureError(f"{path}: the header ends before the data")
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise MeasureError(f"{path}: complex data is not a transient")
        elif key == "no. variables":
            nvars = int(line.split(":", 1)[1])
        elif key == "no. points":
            npoints = int(line.split(":", 1)[1])
        elif key == "variables":
            if nvars is None:
                raise MeasureError(f"{path}: variables before their count")
            for _ in range(nvars):
                end = data.find(b"\n", pos)
                if end < 0:
                    raise MeasureError(f"{path}: the variable list is cut short")
                fields = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(fields) < 2:
                    raise MeasureError(f"{path}: a garbled variable line")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            kind = key
            break
    if kind is None or not names or not npoints:
        raise MeasureError(f"{path} is not an ngspice raw file with data")
    if kind == "binary":
        need = 8 * nvars * npoints
        if len(data) - pos < need:
            raise MeasureError(f"{path}: {len(data) - pos} bytes of data, fewer than the {need} announced")
        values = np.frombuffer(data, dtype="<f8", count=nvars * npoints, offset=pos).reshape(npoints, nvars)
    else:
        tokens = data[pos:].decode("latin-1").split()
        numbers = []
        i = 0
        try:
            for _ in range(npoints):
                i += 1  # the point's index
                numbers.extend(float(t) for t in tokens[i:i + nvars])
                i += nvars
        except ValueError as err:
            raise MeasureError(f"{path}: garbled value: {err}") from None
        if len(numbers) != nvars * npoints:
            raise MeasureError(f"{path}: fewer values than announced")
        values = np.array(numbers).reshape(npoints, nvars)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path} holds a value that is not a finite number")
    out = {}
    for k, name in enumerate(names):
        out[name] = values[:, k].copy()
        if name.startswith("v(") and name.endswith(")"):
            out[name[2:-1]] = out[name]
        if name.endswith("#branch"):
            out[f"i({name[:-7]})"] = out[name]
    return out


def edge_times(t, v, level, rising=True):
    """Times at which v crosses level (upward if rising, else downward), by linear interpolation."""
    t = _increasing(_array(t, "t", 2), "t")
    v = _array(v, "v", 2)
    if t.size != v.size:
        raise MeasureError(f"t has {t.size} points and v {v.size}")
    if level is None or not math.isfinite(level):
        raise MeasureError("the level is not a finite number")
    d = v - level
    if rising:
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    frac = d[idx] / (d[idx] - d[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def cycles(ref_edges, out_edges):
    """Number of output periods (rising edges of the output) in each reference cycle
    [ref_k, ref_k+1): one count per cycle, len(ref_edges) - 1 of them."""
    ref = _increasing(_array(ref_edges, "reference edges", 2), "reference edges")
    out = _increasing(_array(out_edges, "output edges", 1), "output edges")
    return np.diff(np.searchsorted(out, ref, side="left"))


def injected_edges(x1_fall, ref_edges, lag=0.0):
    """The injected edge of each reference cycle: the first falling edge of x1 at or after ref + lag."""
    fall = _increasing(_array(x1_fall, "x1 falling edges", 2), "x1 falling edges")
    ref = _increasing(_array(ref_edges, "reference edges", 2), "reference edges")
    k = np.searchsorted(fall, ref + lag, side="left")
    if np.any(k >= fall.size):
        raise MeasureError("a reference edge has no falling edge of x1 after it")
    return fall[k], k


def injected_error(x1_fall, ref_edges, lag=0.0):
    """Per reference cycle k >= 1: the period of x1 (falling to falling) that ends on the injected edge
    of cycle k, minus the mean of the other periods since the injected edge of cycle k-1.
    Positive = ring fast (it waited for the reference). Returns one value per cycle k = 1..len(ref)-1."""
    fall = _increasing(_array(x1_fall, "x1 falling edges", 2), "x1 falling edges")
    _, k = injected_edges(fall, ref_edges, lag)
    errors = []
    for a, b in zip(k[:-1], k[1:]):
        periods = np.diff(fall[a:b + 1])
        if periods.size < 2:
            raise MeasureError("a reference cycle holds fewer than two periods of x1")
        errors.append(periods[-1] - periods[:-1].mean())
    return np.array(errors)


def drift_per_10(samples):
    """Least-squares slope of one sample per reference cycle, times 10 cycles."""
    s = _array(samples, "samples", 2)
    x = np.arange(s.size, dtype=float)
    return 10.0 * np.polyfit(x, s, 1)[0]


def locked(n, counts, errors, vctrl, last=20, tol=2e-12, drift=0.1e-3):
    """The lock rule over the last `last` reference cycles: each holds exactly n output periods, every
    injected-edge error lies within +-tol of their mean, and vctrl (one sample per cycle, at the same
    phase) drifts less than `drift` volts per 10 cycles (least-squares slope). Returns (1 or 0, reason)."""
    if not isinstance(n, (int, np.integer)) or n < 1:
        raise MeasureError(f"N = {n!r} is not a positive integer")
    counts = _array(counts, "cycle counts", last)[-last:]
    errors = _array(errors, "injected errors", last)[-last:]
    vctrl = _array(vctrl, "vctrl samples", last)[-last:]
    bad = np.nonzero(counts != n)[0]
    if bad.size:
        return 0, f"a cycle of the last {last} holds {int(counts[bad[0]])} output periods, not {n}"
    spread = np.max(np.abs(errors - errors.mean()))
    if spread > tol:
        return 0, f"an injected-edge error lies {spread * 1e12:.2f} ps from the mean (limit {tol * 1e12:.2f})"
    slope = abs(drift_per_10(vctrl))
    if slope >= drift:
        return 0, f"vctrl drifts {slope * 1e3:.3f} mV per 10 cycles (limit {drift * 1e3:.3f})"
    return 1, (f"{last} cycles of {n} periods, errors within {spread * 1e12:.2f} ps of their mean, "
               f"vctrl drift {slope * 1e3:.4f} mV per 10 cycles")


def static_error(errors, last=20):
    """Mean injected-edge error over the last `last` cycles (s)."""
    return float(_array(errors, "injected errors", last)[-last:].mean())


def _square_coefficients(rise, fall, t0, t1, freqs):
    """Fourier coefficients (1/W) * integral over [t0, t1] of s(t) exp(-j 2 pi f t) dt, s = 1 between a
    rising edge and the next falling edge, else 0; W = t1 - t0."""
    edges = np.concatenate([rise, fall])
    kind = np.concatenate([np.ones(rise.size), -np.ones(fall.size)])
    order = np.argsort(edges, kind="stable")
    edges, kind = edges[order], kind[order]
    if np.any(kind[1:] == kind[:-1]):
        raise MeasureError("rising and falling edges do not alternate")
    # high intervals [a, b], clipped to the window
    start_high = kind[0] < 0  # the first edge falls: high from the start
    a = edges[kind > 0]
    b = edges[kind < 0]
    if start_high:
        a = np.concatenate([[-np.inf], a])
    if a.size > b.size:
        b = np.concatenate([b, [np.inf]])
    a = np.clip(a, t0, t1)
    b = np.clip(b, t0, t1)
    keep = b > a
    a, b = a[keep], b[keep]
    w = 2j * np.pi * np.asarray(freqs)[:, None]
    return ((np.exp(-w * a) - np.exp(-w * b)) / w).sum(axis=1) / (t1 - t0)


def spur_dbc(rise, fall, f_ref, n_ref=None, kmax=None):
    """Largest reference sideband of the output relative to its carrier (dBc), from its edge times.

    rise, fall: the output's rising and falling edge times. The window is the last n_ref whole reference
    cycles that the edges span (all of them if n_ref is None; at least 2). kmax: highest sideband order
    (default N//2). Returns (dbc, k, f_out): the worst sideband, its order (+k above the carrier, -k below)
    and the carrier frequency."""
    rise = _increasing(_array(rise, "rising edges", 4), "rising edges")
    fall = _increasing(_array(fall, "falling edges", 4), "falling edges")
    if f_ref is None or not math.isfinite(f_ref) or f_ref <= 0:
        raise MeasureError("f_ref is not a positive number")
    t_ref = 1.0 / f_ref
    first = max(rise[0], fall[0])
    end = min(rise[-1], fall[-1])
    whole = int(math.floor((end - first) / t_ref + 1e-9))
    if n_ref is None:
        n_ref = whole
    if n_ref < 2 or n_ref > whole:
        raise MeasureError(f"the edges span {whole} whole reference cycles; {n_ref} asked, at least 2 needed")
    t1 = end
    t0 = t1 - n_ref * t_ref
    inside = rise[(rise >= t0) & (rise < t1)]
    f_out = (inside.size - 1) / (inside[-1] - inside[0])
    n = int(round(f_out / f_ref))
    if n < 2:
        raise MeasureError(f"the output runs at {f_out:.4g} Hz, under twice f_ref")
    kmax = n // 2 if kmax is None else kmax
    if not 1 <= kmax < n:
        raise MeasureError(f"kmax = {kmax} is outside 1..{n - 1}")
    ks = np.concatenate([np.arange(-kmax, 0), np.arange(1, kmax + 1)])
    freqs = np.concatenate([[n * f_ref], (n + ks) * f_ref])
    c = np.abs(_square_coefficients(rise, fall, t0, t1, freqs))
    if c[0] <= 0:
        raise MeasureError("the carrier has no amplitude")
    side = 20 * np.log10(np.maximum(c[1:], 1e-300) / c[0])
    worst = int(np.argmax(side))
    return float(side[worst]), int(ks[worst]), n * f_ref


def power_mw(t, i, vdd, t0, t1, f_ref=None):
    """Average power vdd * mean(i) over [t0, t1] in mW; i is the current drawn from the supply (positive
    when drawn). With f_ref, t1 - t0 must be a whole number of reference cycles (to 1e-6 of one)."""
    t = _increasing(_array(t, "t", 2), "t")
    i = _array(i, "i", 2)
    if t.size != i.size:
        raise MeasureError(f"t has {t.size} points and i {i.size}")
    for name, x in (("vdd", vdd), ("t0", t0), ("t1", t1)):
        if x is None or not math.isfinite(x):
            raise MeasureError(f"{name} is not a finite number")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"[{t0}, {t1}] is not inside the waveform [{t[0]}, {t[-1]}]")
    if f_ref is not None:
        cyc = (t1 - t0) * f_ref
        if abs(cyc - round(cyc)) > 1e-6 or round(cyc) < 1:
            raise MeasureError(f"[t0, t1] spans {cyc:.6f} reference cycles, not a whole number")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    ii = np.concatenate([[np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]])
    charge = np.sum((ii[1:] + ii[:-1]) * np.diff(tt)) / 2
    return vdd * charge / (t1 - t0) * 1e3


STEP_FIRST = 3   # the first cycle of the step's tail that the settling fit reads (design review P4)


def step_tail(errors, baseline, tail=40, first=STEP_FIRST):
    """Design review R9, M5, P2 and P4: the injected-edge error's response to a phase step of the reference.

    errors[0] is the cycle that takes the step, errors[1:] the cycles after it; baseline is what the error
    would have been without the step: the step-free twin's errors cycle by cycle from the step's cycle on
    (review P2), or one number (a run settled before the step). The response d_k = e_k - baseline_k,
    k = 0..tail. d_0 is the peak; d_1 and d_2 are points of their own (review P4: the first corrections
    carry one-cycle effects of the wait on the mux delay and D that no tail describes); from cycle `first`
    (3) on the tail is fitted as A rho^(k - first) by least squares (rho on a 1e-4 grid over 0.01-0.999,
    refined to 1e-6 around the best; A linear), the same code for the model and the transistor runs.
    settle_cycles = first + ln 0.05 / ln rho: from the step until the fitted tail falls to 5 % of its
    value at cycle `first`. Returns {peak (d_0), e1 (d_1), e2 (d_2), first, a (the fitted value at
    cycle first), rho, settle_cycles, rms (the fit's residual)}, seconds where not cycles.
    A tail shorter than 8 cycles, one that is zero, one that does not decay (rho at the grid's top) or
    falls faster than the grid reaches (rho at its floor), or a non-finite input raises."""
    if not isinstance(first, (int, np.integer)) or isinstance(first, bool) or first < 1:
        raise MeasureError(f"the fit's first cycle {first!r} is not a positive integer")
    if not isinstance(tail, (int, np.integer)) or isinstance(tail, bool) or tail < 8 or tail - first < 5:
        raise MeasureError(f"a tail of {tail!r} cycles from cycle {first} cannot be fitted (8 at least, "
                           f"6 points fitted)")
    e = _array(errors, "errors", tail + 1)[:tail + 1]
    if np.ndim(baseline) == 0:
        if not (_number(baseline) or (isinstance(baseline, np.floating) and math.isfinite(baseline))):
            raise MeasureError(f"the baseline {baseline!r} is not a finite number")
        base = np.full(tail + 1, float(baseline))
    else:
        base = _array(baseline, "baseline", tail + 1)[:tail + 1]
    d = e - base
    y = d[first:]
    if np.max(np.abs(y)) < 1e-18:
        raise MeasureError(f"the tail from cycle {first} on is zero: nothing to fit")
    k = np.arange(y.size, dtype=float)

    def best(rhos):
        basis = rhos[:, None] ** k[None, :]
        amp = basis @ y / np.sum(basis * basis, axis=1)
        sse = np.sum((amp[:, None] * basis - y[None, :]) ** 2, axis=1)
        j = int(np.argmin(sse))
        return j, float(rhos[j]), float(amp[j]), float(sse[j])

    coarse = np.arange(0.01, 0.99905, 1e-4)
    j, rho, _, _ = best(coarse)
    if j == coarse.size - 1:
        raise MeasureError(f"the tail does not decay (rho {rho:.4f}, the grid's top)")
    if j == 0:
        raise MeasureError(f"the tail falls faster than the fit resolves (rho {rho:.4f}, the grid's floor)")
    _, rho, amp, sse = best(np.linspace(rho - 1e-4, rho + 1e-4, 201))
    return {"peak": float(d[0]), "e1": float(d[1]), "e2": float(d[2]), "first": int(first), "a": amp,
            "rho": rho, "settle_cycles": float(first + math.log(0.05) / math.log(rho)),
            "rms": math.sqrt(sse / y.size)}


def settled_fit(errors, rho=None):
    """Design review P2 and P3: the settled value of a loop's injected-edge error from its cycles, fitted as
    e_k = e_inf + A rho^k (k = 0.. over the errors given, the earliest first). With rho given (the model's at
    the corner, for a run too short to show its own decay) e_inf and A are linear least squares; without,
    rho is fitted too (on a 1e-4 grid over 0.5-0.999, as step_tail). Returns {e_inf, a, rho, rms (of the
    residual)}. Fewer than 4 errors, a rho outside (0, 1) or a non-finite input raises."""
    e = _array(errors, "errors", 4)
    k = np.arange(e.size, dtype=float)
    if rho is not None:
        if not (isinstance(rho, (int, float, np.floating)) and math.isfinite(rho) and 0 < rho < 1):
            raise MeasureError(f"the ratio {rho!r} is not within (0, 1)")
        rhos = np.array([float(rho)])
    else:
        if e.size < 6:
            raise MeasureError("a free fit of the settled error needs at least 6 cycles")
        rhos = np.arange(0.5, 0.9995, 1e-4)
    best = None
    for r in rhos:
        basis = np.column_stack([np.ones_like(k), r ** k])
        coef, *_ = np.linalg.lstsq(basis, e, rcond=None)
        sse = float(np.sum((basis @ coef - e) ** 2))
        if best is None or sse < best[0]:
            best = (sse, float(coef[0]), float(coef[1]), float(r))
    sse, e_inf, amp, r = best
    return {"e_inf": e_inf, "a": amp, "rho": r, "rms": math.sqrt(sse / e.size)}


def step_against_drift(samples, k, before=2):
    """Design review P3: a loop's correction to a disturbance in cycle k, read on a slow node sampled once a
    reference cycle (vcp at mid-cycle): the step across cycle k, samples[k] - samples[k-1], less the mean
    step of the `before` cycles ahead of it (the drift that would have come anyway). Returns (correction,
    drift), in the samples' unit. Too few samples before or after k raises."""
    s = _array(samples, "samples", before + 2)
    if not isinstance(k, (int, np.integer)) or before < 1 or k - before - 1 < 0 or k >= s.size:
        raise MeasureError(f"cycle {k!r} has not {before} cycles before it and one after it in "
                           f"{s.size} samples")
    steps = np.diff(s)
    drift = float(steps[k - before - 1:k - 1].mean())
    return float(steps[k - 1] - drift), drift



# ---- the skip test (design review P5): the skip comparison in ps, and the code the logic's search ends on

def first_after(edges, t, within):
    """The one edge in [t, t + within): none or more than one raises."""
    e = _increasing(_array(edges, "edges", 1), "edges")
    if not (_number(t) or isinstance(t, np.floating)) or not (_number(within) and within > 0):
        raise MeasureError(f"no edge search from {t!r} over {within!r} s")
    inside = e[(e >= t) & (e < t + within)]
    if inside.size != 1:
        raise MeasureError(f"{inside.size} edges in [{t:.6e}, {t + within:.6e}) s, not one")
    return float(inside[0])


def comparison_tau(refp_rise, fb_rise, t_ref_edge, t_ref):
    """The detector's comparison on the reference edge at t_ref_edge: tau = t(fb) - t(refp) (+: fb late),
    refp's rising edge the one within half a reference period after the reference edge, fb's the one within
    a quarter period either side of it (the detector pairs refp with the fb of its own half period)."""
    if not (_number(t_ref) and t_ref > 0):
        raise MeasureError(f"the reference period {t_ref!r} is not a positive number")
    refp = first_after(refp_rise, t_ref_edge, t_ref / 2)
    fb = first_after(fb_rise, refp - t_ref / 4, t_ref / 2)
    return fb - refp


def _code(c, what):
    if not isinstance(c, (int, np.integer)) or isinstance(c, bool):
        raise MeasureError(f"{what} {c!r} is not an integer code")
    return int(c)


def skip_code(margin, lsb, c0, lo=0, hi=31):
    """The code the injection trim's search ends on, from one skip comparison at code c0: margin =
    tau_skip - z (z the sign flop's zero). A code reads sign = 0 (kept) while its comparison is at or above
    z, and the comparison falls by lsb a code up, so code c reads 0 while margin - (c - c0) lsb >= 0: the
    search ends at the largest such code, c0 + floor(margin / lsb), within lo..hi (where every code reads 1
    it ends at lo)."""
    finite([margin, lsb], "skip code")
    c0, lo, hi = _code(c0, "c0"), _code(lo, "lo"), _code(hi, "hi")
    if lsb <= 0 or not lo <= c0 <= hi:
        raise MeasureError(f"a trim step of {lsb!r} s or code {c0} outside {lo}..{hi}")
    return int(min(hi, max(lo, c0 + math.floor(margin / lsb))))


def boundary_distance(margin, lsb):
    """How far the margin lies from the nearest decision boundary (a whole number of trim steps), s."""
    finite([margin, lsb], "boundary distance")
    if lsb <= 0:
        raise MeasureError(f"a trim step of {lsb!r} s")
    return abs(margin - lsb * round(margin / lsb))


def skip_codes_judged(margin, lsb, c0, tol, lo=0, hi=31):
    """Design review P5: the codes the search could end on when the margin is known to +-tol (the sign
    flop's repeatability plus twice the leftover): every code from skip_code(margin - tol) to
    skip_code(margin + tol), one where no boundary lies within tol, two across the nearest one, more where
    tol spans more boundaries (over half a step). Returns the codes, lowest first."""
    finite([tol], "skip codes tolerance")
    if tol < 0:
        raise MeasureError(f"a negative tolerance {tol!r}")
    return list(range(skip_code(margin - tol, lsb, c0, lo, hi), skip_code(margin + tol, lsb, c0, lo, hi) + 1))


def error_at_codes(e_fit, c0, lsb, codes):
    """The static error e(c) = e_fit + (c - c0) lsb at each code (e grows with the code: the injected edge
    later), and the worst: (code, e(code), {code: e(code)}), the worst the largest |e|."""
    finite([e_fit, lsb], "error at codes")
    c0 = _code(c0, "c0")
    if not codes:
        raise MeasureError("no codes to judge")
    at = {_code(c, "code"): e_fit + (_code(c, "code") - c0) * lsb for c in codes}
    code, e = worst_abs(at)
    return code, e, at


def logic_bit(t, v, t_read, vdd):
    """The logic level of a node at t_read (linear between time points): 1 above 80 % of vdd, 0 below
    20 %; in between, or t_read outside the waveform, raises."""
    t = _increasing(_array(t, "t", 2), "t")
    v = _array(v, "v", 2)
    if t.size != v.size:
        raise MeasureError(f"t has {t.size} points and v {v.size}")
    finite([t_read, vdd], "logic bit")
    if not t[0] <= t_read <= t[-1]:
        raise MeasureError(f"{t_read:.6e} s is outside the waveform")
    x = float(np.interp(t_read, t, v))
    if x > 0.8 * vdd:
        return 1
    if x < 0.2 * vdd:
        return 0
    raise MeasureError(f"the node reads {x:.3f} V at {t_read:.6e} s, between the rails")


def sign_agrees(bit, c_star, c0):
    """The sign flop's bit at code c0 against the code the margin gives: 0 (fb at or past the zero: the
    injected edge early) keeps c0, so the search ends at c0 or above; 1 ends below c0."""
    if bit not in (0, 1) or isinstance(bit, bool):
        raise MeasureError(f"the sign bit {bit!r} is not 0 or 1")
    c_star, c0 = _code(c_star, "c*"), _code(c0, "c0")
    return (c_star >= c0) if bit == 0 else (c_star < c0)

if __name__ == "__main__":
    import sys
    from spicerun import help_asked
    help_asked(__doc__)
    sys.exit(f"{sys.argv[0]}: a module of the benches; -h for its description")
