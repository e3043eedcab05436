#!/usr/bin/env python3
"""noise: the loop model's six noise parameters at one corner, from simulated sensitivities and device
noise (an estimate: ngspice has no periodic noise analysis and its devices are silent in transient).

Device noise is BSIM-CMG's own: the kit's model cards set no noise parameter, so every device's thermal
and flicker noise comes from BSIM-CMG's default noise parameters. Every .noise runs with the sparse
solver (KLU breaks it). Bench resistors carry noisy=0 and bench sources are noiseless: each figure holds
the noise of the project's blocks only. Every PSD here is one-sided.

measure_noise(bench, corner) returns the noise keys of the model's parameter file (the model's README,
Parameter file):
  noise_ring_sigma_c_s   thermal jitter of one ring period, rms (s), band 16, vreg 0.40 V
  noise_ring_hm1         flicker of the ring's fractional frequency, S_y(f) = hm1 / f (one-sided)
  noise_ldo_white_v2_hz  regulator output noise, white part (V^2/Hz)
  noise_ldo_hm1_v2       regulator output noise, flicker part: S_v(f) = white + hm1 / f (V^2)
  noise_cp_white_a2_hz   pump output current noise while it conducts (A^2/Hz)
  noise_ref_sigma_s      reference path jitter per edge, rms (s)

1. Ring (thermal and flicker). The ring of spice/ring.sp at band 16 with its real loads (div, win, outbuf:
   the ring bench's ring_lines), vreg 0.40 V from a stiff source.
   Sensitivity: h_n(tau) = (shift of the later edges) / q for a charge q injected into node n (x1, x2,
   x3) at the instant tau of the cycle (s/C; positive = the edges come later). One reference transient
   without kicks; one transient per node with K_KICKS kicks (triangular current pulses of KICK_W, charge
   KICK_Q) spread over one period (kick j at phase j T / K_KICKS, KICK_SPACING periods after kick j-1);
   one transient with kicks of 2 KICK_Q on x1 at every other phase, one every KICK_SPACING periods from
   the same start (kick_times), the linearity check (h at q and at 2q must agree within LIN_TOL of the
   largest |h|). Largest step RING_TMAX. A kick's shift is the mean difference of the kicked and
   the reference run's crossings of x1, x2, x3 (both edges, vreg/2) from SETTLE periods after it up to
   the next kick, less the same mean before it.
   Device noise: the ring without its loads (their inputs are gates, which carry no channel noise into the
   ring's nodes) frozen at each kick's instant: x1, x2, x3 held by DC sources at their voltages in the
   reference transient, the band buffers and internal nodes at their own operating point. .noise gives,
   per device, the current noise into each held node (short-circuit current through the holding source):
   white S_dn(tau) = mean of (total - 1/f part) over 10 MHz-1 GHz, flicker K_dn(tau) = f x (1/f part)
   at 1-100 kHz (one-sided, A^2/Hz and A^2).
   Impulse-sensitivity relation (white, cyclostationary): a current i_n(t) into node n moves the edges by
   the integral of h_n(t) i_n(t) dt; white noise of one-sided PSD S has autocorrelation (S/2) delta, so
   over one period
       sigma_c^2 = sum_n sum_d integral_0^T h_n(tau)^2 S_dn(tau) / 2 dtau.
   In Hajimiri's normalisation, Gamma_n(tau) = -2 pi f0 q_max h_n(tau) and Gamma_eff = Gamma_n x the noise
   modulation sqrt(S_dn(tau) / S_dn,max), this is sigma_c^2 = T / (2 pi f0 q_max)^2 x sum over nodes and
   devices of Gamma_eff,rms^2 S_dn,max / 2. The integral over tau is a periodic trapezoid over the kick
   phases.
   Flicker: a device's slow 1/f process x(t) (S_x = 1/f) is modulated over the cycle by sqrt(K_dn(tau));
   each period changes by x times H_dn = integral_0^T h_n(tau) sqrt(K_dn(tau)) dtau (the DC part of
   Gamma_eff), so the fractional frequency y = -dT/T has S_y(f) = hm1 / f with
       hm1 = sum_d sum_n (H_dn / T)^2,
   each device's 1/f process independent of every other's (and each device feeds one held node).
   Check: the kT/P floor of a ring, sigma_floor^2 = (8/3) (kT/P) T (Hajimiri-Abidi's ring figure with
   eta = 1 and vreg/Vchar = 1), P = vreg x the ring's own mean current; sigma_c must not fall below
   FLOOR_LEAST x sigma_floor (a lower figure would mean a lost factor, not a quiet ring).
2. Regulator: .noise of spice/ldo.sp with spice/bias.sp (the pump's diode on ibcp, as the ldo bench),
   vref 0.40 V from a noiseless source (the filter's noise is the pump and filter's part), 0.5 mA load
   (the ring's current with its loads) in a noiseless resistor; output vreg. white = mean of (S - hm1/f)
   over 10-100 MHz, hm1 = mean of f (S - white) over 10-100 kHz (the two solved together).
3. Pump: .noise of spice/cp.sp biased by spice/bias.sp, up and dn both on (as in the detector's reset),
   en high, vcp held at 0.40 V; its dump node dmp held at 0.40 V as well (in the reset pulse both of its
   steering devices are off and Cdmp holds it at vcp). The current noise into the holding source: white
   as for the regulator (mean over 10-100 MHz less the fitted 1/f part).
4. Reference path: ref (25 ps ramp, 200 ohm) -> refbuf -> refi -> trim (code 16) -> pulse -> refd, refd
   loaded by the ring's mux refd gates (Nmn3, Nmp3 as gate dummies), vreg 0.40 V; one transient of the
   rising edge. At the mid-crossing t_k of each node k on the timed path (refbuf's r1, r2, i1, refi;
   trim's n1, out; pulse's pn, a, b, refd) the path is frozen: every node of refbuf, trim and pulse held
   at its transient voltage. .noise gives the white current noise S_k into node k (10 MHz-1 GHz), the
   operating point the current I_k that charges it there (= C_k x slope_k). The noise charge that node k
   gathers during its own transition, from its 10 % point to its mid-crossing (tau_k), moves its crossing
   by q / I_k: sigma_k^2 = (S_k / 2) tau_k / I_k^2, which is the node's noise voltage at the crossing
   divided by its slope, integrated up to the bandwidth 1 / (2 tau_k). The stages' parts add:
   noise_ref_sigma_s^2 = sum_k sigma_k^2 (white only; the reference source's own jitter is not the IP's;
   the path's 1/f part is not included).

Checked here: ngspice's noise PSD is one-sided (a 10 kohm resistor's current noise came out 4kT/R); the
kick response is linear (1.1 % at tt, 1.3 % at ss between q and 2q) and does not move with SETTLE
(0.8, 1.0, 1.3 periods: within 0.2 % of max |h| at tt).
Kicks and step (at tt, model bench): the runs above were made with 20 kicks a node, the linearity kicks
at the q kicks' times, and a largest step of 1.5 ps. The integrals over 10 of those 20 phases moved
sigma_c by 0.03 % and hm1 by 0.4-0.5 % (each half, from the same runs); 10 kicks then gave sigma_c
-0.16 % and hm1 -0.67 %, and with a largest step of 2.5 / 3 / 3.5 ps -0.08 / -0.09 / -0.10 % and
-0.83 / -0.68 / -0.48 % against the 20-kick, 1.5 ps figures (linearity 1.12 / 1.79 % at 2.5 / 3.5 ps),
for 1.0 / 0.95 / 0.8 CPU minutes in place of 3.2: 10 kicks at 3.5 ps are kept. At ss and ff they gave
sigma_c -0.34 / -0.08 % and hm1 -0.68 / -1.09 % against the model bench's runs before (linearity 1.31 /
2.11 %).

Runs of this module by hand (make noise CORNER=..., the figures as printed; schematic, transistors):
  key                    tt          ss          ff
  noise_ring_sigma_c_s   2.139e-13   2.763e-13   1.684e-13   (kT/P floor 153.7 / 202.2 / 112.9 fs:
                                                              ratio 1.39 / 1.37 / 1.49)
  noise_ring_hm1         2.495e-11   3.174e-11   1.808e-11
  noise_ldo_white_v2_hz  2.026e-16   2.653e-16   1.416e-16
  noise_ldo_hm1_v2       7.914e-12   1.844e-11   3.216e-12
  noise_cp_white_a2_hz   3.300e-23   3.162e-23   3.268e-23
  noise_ref_sigma_s      2.971e-13   4.256e-13   2.153e-13
  CPU (ngspice, min)     7.0         7.1         6.2         (last runs; 7.8 / 8.7 / 6.7 in earlier ones
                                                              on a busier machine; Kv decks +0.2)
  (these runs predate 10 kicks a node and the 3.5 ps step: the model bench's figures above and below)
At ss the regulator's PSD already falls within the band (3.15e-16 at 10 MHz, 1.56e-16 at 100 MHz), so
its white figure, the band's mean, lies 16 % under the in-band level.

Not modelled here: the loads' gate noise; noise on the ring's internal nodes other than through x1-x3;
correlation of one device's noise between two held nodes; the 1/f noise of the reference path.

Runs (one ngspice thread each, at most two side by side), decks in the bench's folder, named noise_*:
  noise_ring_ref, noise_ring_x1, noise_ring_x2, noise_ring_x3, noise_ring_lin (transients),
  noise_ring_frz (3 x K_KICKS .noise), noise_ldo, noise_cp, noise_ref_tran, noise_ref_frz. CPU at tt
  (model bench, three decks side by side): ring transients 0.14-0.17 min each (ref, x1-x3; lin 0.09),
  frz 0.04, ref_tran 0.07, the rest under 0.02: about 0.8 min (3.2 before).

Command line (make noise CORNER=tt): prints the six keys as 'name = number', then as comments the ring's
part split by node and by device type, the kT/P floor, and a budget view: the ring's d ln f / dvreg at
band 16 from the ring bench's two Kv decks (kv_m, kv_p, this folder) and each white part as the jitter it
adds in one reference cycle against the architecture plan's budget lines (budget_view); then the CPU.
`python3 benches/noise.py selftest` checks the measuring functions on inputs with known answers.
"""
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import END_MARK, Bench, SimError, entry, must_raise  # noqa: E402

K_BOLTZMANN = 1.380649e-23
VREG = 0.40
BAND = 16
K_KICKS = 10            # kicks per node, spread over one period (20 before: see the docstring)
KICK_Q = 0.5e-15        # C: ~1 % of a ring node's charge swing (about 115 fF x 0.40 V at tt)
KICK_W = 4e-12          # s: base of the triangular current pulse
KICK_SPACING = 2        # periods between kicks (plus the phase step T / K_KICKS)
WARMUP = 3              # periods before the first kick
SETTLE = 0.8            # periods after a kick before its shift is read
TAIL = 2.2              # periods a kicked run goes on after its last kick
LIN_TOL = 0.05          # linearity: |h(2q) - h(q)| <= LIN_TOL x max |h(q)|
FLOOR_LEAST = 0.7       # sigma_c >= FLOOR_LEAST x the kT/P floor
RING_TMAX = 3.5e-12     # largest transient step: ~100 a period (1.5 ps before: see the docstring)
WHITE_BAND = (10e6, 100e6)      # regulator and pump: white from the mean over this band
FLICKER_BAND = (10e3, 100e3)    # ... and 1/f from f x (S - white) over this band
DEV_WHITE_BAND = (10e6, 1e9)    # per device: white from (total - 1/f part) over this band
DEV_FLICKER_BAND = (1e3, 100e3)  # per device: f x (1/f part) over this band
LDO_LOAD = 0.5e-3
VCP = 0.40
R_SRC = 200
REF_EDGE = 25e-12
REF_T0 = 1.0e-9
REF_PATH = ("xrefbuf.r1", "xrefbuf.r2", "xrefbuf.i1", "refi",
            "xpulse.pn", "xpulse.a", "xpulse.b", "refd")
NODES = ("x1", "x2", "x3")
F_REF = 250e6           # the specification's reference
N_BUDGET = 16           # 4 GHz: the longest free run between injections
BUDGET_PS = {"ring": 1.2, "regulator": 0.8, "reference path": 0.3}   # architecture plan, Budgets
KEYS = ("noise_ring_sigma_c_s", "noise_ring_hm1", "noise_ldo_white_v2_hz", "noise_ldo_hm1_v2",
        "noise_cp_white_a2_hz", "noise_ref_sigma_s")


# ---------------------------------------------------------------- measuring functions (pure, tested)

def _arr(x, name, least=1):
    return measure._array(x, name, least)


def kick_shifts(ref_edges, kicked_edges, kicks, settle, guard=0.0, least=3):
    """Per-kick shift of the later edges (s; + = later).

    ref_edges, kicked_edges: lists of arrays of crossing times, one array per kind of edge (the same
    kinds in both runs, paired by index). kicks: the kick times, increasing. A kick's level is the mean
    difference (kicked - reference) over the edges from kick + settle up to the next kick - guard (the
    last kick: to the end); the level before the first kick is the mean over the edges before it - guard.
    Each shift is its level less the previous one. Fewer than `least` edges in a window raises."""
    kicks = _arr(kicks, "kick times", 1)
    if np.any(np.diff(kicks) <= 0):
        raise MeasureError("kick times are not increasing")
    measure.finite([settle, guard], "settle and guard")
    if ref_edges is None or kicked_edges is None or len(ref_edges) != len(kicked_edges) or not ref_edges:
        raise MeasureError("the two runs must give the same kinds of edges")
    ts, ds = [], []
    for r, k in zip(ref_edges, kicked_edges):
        r = _arr(r, "reference edges", 2)
        k = _arr(k, "kicked edges", 2)
        if r.size != k.size:
            raise MeasureError(f"{r.size} reference edges against {k.size} kicked ones")
        if np.any(np.diff(r) <= 0) or np.any(np.diff(k) <= 0):
            raise MeasureError("edge times are not increasing")
        d = k - r
        if np.max(np.abs(d)) > 0.25 * np.min(np.diff(r)):
            raise MeasureError("kicked and reference edges do not pair up (a shift over a quarter spacing)")
        ts.append(r)
        ds.append(d)
    t, d = np.concatenate(ts), np.concatenate(ds)
    ends = list(kicks[1:] - guard) + [np.inf]
    first = t < kicks[0] - guard
    if first.sum() < least:
        raise MeasureError(f"{first.sum()} edges before the first kick, fewer than {least}")
    levels = [d[first].mean()]
    for j, (a, e) in enumerate(zip(kicks + settle, ends)):
        window = (t >= a) & (t < e)
        if window.sum() < least:
            raise MeasureError(f"kick {j}: {window.sum()} settled edges before the next kick, fewer than {least}")
        levels.append(d[window].mean())
    return np.diff(np.array(levels))


def kick_times(rises, period, slots, warmup=WARMUP, spacing=KICK_SPACING, k=K_KICKS, width=KICK_W):
    """(kick times, their base edges) of a kicked run, s: kick m lands at phase slots[m] T / k after the
    reference run's rise number warmup + spacing m (and width later, so that the triangle has begun after
    the edge). rises: the reference run's x1 rising edges, increasing; slots: phase indices 0..k-1. Too few
    rises, or a slot outside 0..k-1, raises."""
    rises = _arr(rises, "reference rises", 2)
    slots = [int(j) for j in slots]
    measure.finite([period, width], "kick times")
    if not slots or any(not 0 <= j < k for j in slots):
        raise MeasureError(f"kick slots {slots} are not phase indices 0..{k - 1}")
    if period <= 0 or np.any(np.diff(rises) <= 0):
        raise MeasureError("kick times: the period must be positive and the rises increasing")
    last = warmup + spacing * (len(slots) - 1)
    if last >= rises.size:
        raise MeasureError(f"kick times: {len(slots)} kicks need rise {last}, the run has {rises.size}")
    base = np.array([rises[warmup + spacing * m] for m in range(len(slots))])
    return base + np.array(slots) * period / k + width, base


def periodic_weights(phases, period):
    """Trapezoid weights of samples at the given phases (s, in [0, period)) of a periodic function:
    each sample weighs half the distance to its two neighbours on the circle. Sums to the period."""
    p = _arr(phases, "phases", 2)
    measure.finite([period], "period")
    if period <= 0 or np.any(p < 0) or np.any(p >= period):
        raise MeasureError("phases must lie in [0, period) with a positive period")
    order = np.argsort(p)
    s = p[order]
    if np.any(np.diff(s) <= 0):
        raise MeasureError("two samples at the same phase")
    gaps = np.diff(np.concatenate([s, [s[0] + period]]))
    w_sorted = 0.5 * (gaps + np.roll(gaps, 1))
    w = np.empty_like(w_sorted)
    w[order] = w_sorted
    return w


def isf_sigma2(phases, period, h, s_white):
    """Thermal jitter variance of one period (s^2): integral over the cycle of h(tau)^2 S(tau)/2 dtau.
    h: sensitivity (s/C) at the phases; s_white: one-sided current noise PSD (A^2/Hz) there."""
    w = periodic_weights(phases, period)
    h = _arr(h, "sensitivity", w.size)
    s = _arr(s_white, "noise PSD", w.size)
    if h.size != w.size or s.size != w.size:
        raise MeasureError("sensitivity, PSD and phases differ in length")
    if np.any(s < 0):
        raise MeasureError("a negative PSD")
    return float(np.sum(w * h ** 2 * s / 2))


def isf_hm1(phases, period, h, k_flicker):
    """Flicker of the fractional frequency from one device on one node: (H/T)^2 with H = integral of
    h(tau) sqrt(K(tau)) dtau; K: one-sided 1/f coefficient (S = K/f, A^2) at the phases."""
    w = periodic_weights(phases, period)
    h = _arr(h, "sensitivity", w.size)
    k = _arr(k_flicker, "flicker coefficient", w.size)
    if h.size != w.size or k.size != w.size:
        raise MeasureError("sensitivity, flicker and phases differ in length")
    if np.any(k < 0):
        raise MeasureError("a negative flicker coefficient")
    big_h = np.sum(w * h * np.sqrt(k))
    return float((big_h / period) ** 2)


def kt_p_floor(temp_c, power_w, period):
    """sigma_floor = sqrt((8/3) (kT/P) T): a ring's thermal jitter per period at eta = 1, vreg/Vchar = 1."""
    measure.finite([temp_c, power_w, period], "kT/P floor")
    if power_w <= 0 or period <= 0 or temp_c < -273.15:
        raise MeasureError("kT/P floor: power and period must be positive")
    return math.sqrt(8 / 3 * K_BOLTZMANN * (temp_c + 273.15) / power_w * period)


def _band(f, lo, hi, what):
    sel = (f >= lo * (1 - 1e-9)) & (f <= hi * (1 + 1e-9))
    if sel.sum() < 2:
        raise MeasureError(f"{what}: fewer than two points in {lo:.3g}-{hi:.3g} Hz")
    return sel


def white_and_flicker(f, s, white_band=WHITE_BAND, flicker_band=FLICKER_BAND, rounds=20):
    """(white, hm1) of a one-sided PSD S(f) = white + hm1/f: white = mean of S - hm1/f over white_band,
    hm1 = mean of f (S - white) over flicker_band, solved together by iteration. A PSD with no positive
    white level or a negative 1/f part raises."""
    f = _arr(f, "frequency", 4)
    s = _arr(s, "PSD", 4)
    if f.size != s.size:
        raise MeasureError("frequency and PSD differ in length")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    if np.any(s < 0):
        raise MeasureError("a negative PSD")
    wsel = _band(f, *white_band, "white part")
    fsel = _band(f, *flicker_band, "1/f part")
    hm1 = 0.0
    for _ in range(rounds):
        white = float(np.mean(s[wsel] - hm1 / f[wsel]))
        hm1 = float(np.mean(f[fsel] * (s[fsel] - white)))
    if white <= 0:
        raise MeasureError(f"no positive white level ({white:.4g})")
    if hm1 < -0.01 * white * flicker_band[0]:
        raise MeasureError(f"a negative 1/f part ({hm1:.4g}): the PSD falls towards low frequency")
    return white, max(hm1, 0.0)


def device_noise(table, white_band=DEV_WHITE_BAND, flicker_band=DEV_FLICKER_BAND, out="onoise"):
    """Per device, from an ngspice noise spectrum with every generator's contribution (ptspersum 1):
    {device: (white PSD, 1/f coefficient)}, one-sided, in the output's units squared (/Hz, and x Hz).
    A device is a name 'out_D' for which 'out_D_1overf' exists; white is the mean of total^2 - (1/f)^2
    over white_band, the coefficient the mean of f (1/f)^2 over flicker_band. The devices' totals must
    add up to the output's spectrum (1 %)."""
    if not isinstance(table, dict) or "frequency" not in table or f"{out}_spectrum" not in table:
        raise MeasureError("not a noise spectrum (no frequency or total)")
    f = _arr(table["frequency"], "frequency", 2)
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    wsel = _band(f, *white_band, "device white")
    fsel = _band(f, *flicker_band, "device 1/f")
    pre = f"{out}_"
    names = [k for k in table if k.startswith(pre) and not k.startswith("v(")
             and f"{k}_1overf" in table]
    if not names:
        raise MeasureError("the noise spectrum holds no device contributions")
    total = _arr(table[f"{out}_spectrum"], "total", f.size) ** 2
    summed = np.zeros_like(f)
    found = {}
    for k in names:
        tot = _arr(table[k], k, f.size) ** 2
        fl = _arr(table[f"{k}_1overf"], k, f.size) ** 2
        if tot.size != f.size or fl.size != f.size:
            raise MeasureError(f"{k}: length differs from the frequency axis")
        summed += tot
        white = float(np.mean(tot[wsel] - fl[wsel]))
        if white < -1e-6 * float(np.mean(tot[wsel])):
            raise MeasureError(f"{k}: its 1/f part exceeds its total")
        found[k[len(pre):]] = (max(white, 0.0), float(np.mean(f[fsel] * fl[fsel])))
    if np.any(np.abs(summed - total) > 0.01 * total + 1e-40):
        raise MeasureError("the devices' contributions do not add up to the total")
    return found


def crossing(t, v, level, after, rising=None):
    """First crossing of level after time `after`, by linear interpolation; rising None: either way."""
    t = _arr(t, "time", 2)
    v = _arr(v, "signal", 2)
    if t.size != v.size or np.any(np.diff(t) <= 0):
        raise MeasureError("time and signal differ in length or time does not increase")
    measure.finite([level, after], "crossing")
    d = v - level
    up = (d[:-1] < 0) & (d[1:] >= 0)
    down = (d[:-1] > 0) & (d[1:] <= 0)
    sel = up if rising is True else down if rising is False else (up | down)
    idx = np.nonzero(sel & (t[1:] > after))[0]
    if idx.size == 0:
        raise MeasureError(f"no crossing of {level:.4g} after {after:.4g} s")
    i = idx[0]
    return float(t[i] + d[i] / (d[i] - d[i + 1]) * (t[i + 1] - t[i]))


def edge_sigma2(s_white, tau, i_charge):
    """Jitter variance of one node's crossing: the white current noise S (one-sided) gathered over its
    transition tau, divided by the current that charges it: (S/2) tau / I^2."""
    measure.finite([s_white, tau, i_charge], "edge jitter")
    if s_white < 0 or tau <= 0 or i_charge == 0:
        raise MeasureError("edge jitter: S must be >= 0, tau > 0 and the charging current non-zero")
    return s_white / 2 * tau / i_charge ** 2


def linearity(h_q, h_2q):
    """Largest |h(2q) - h(q)| relative to the largest |h(q)|."""
    a = _arr(h_q, "h at q", 2)
    b = _arr(h_2q, "h at 2q", 2)
    if a.size != b.size:
        raise MeasureError("the two sizes have different numbers of kicks")
    top = np.max(np.abs(a))
    if top == 0:
        raise MeasureError("the sensitivity is zero everywhere")
    return float(np.max(np.abs(b - a)) / top)


def held_node(name):
    """True for a node voltage of the reference path's blocks (top-level nets or refbuf, pulse
    inside), the nodes its frozen deck holds; device-internal nodes (#) and currents are not."""
    if name == "time" or name.startswith(("v(", "i(")) or "#" in name:
        return False
    return name.split(".")[0] in ("xrefbuf", "xpulse") or name in ("ref", "refi", "refd", "refp")


def device_kind(models, path):
    """'nmos' or 'pmos' (else the model's name) of a device path such as 'n.xr.xk1.nc0', from
    models = {subckt: {instance: model-or-subckt}} with the top level as ''."""
    parts = path.lower().split(".")
    if parts and parts[0] in ("n", "r", "c", "m"):
        parts = parts[1:]
    scope = ""
    for p in parts[:-1]:
        scope = models.get(scope, {}).get(p)
        if scope is None:
            raise MeasureError(f"device {path}: no instance {p}")
    model = models.get(scope, {}).get(parts[-1]) if parts else None
    if model is None:
        raise MeasureError(f"device {path}: not found")
    return "nmos" if model.startswith("nmos") else "pmos" if model.startswith("pmos") else model


def subckt_ports(text):
    """{subckt: [port, ...]} of a netlist, lower case."""
    out = {}
    for line in text.lower().splitlines():
        tok = line.split(";")[0].split()
        if len(tok) >= 2 and tok[0] == ".subckt":
            out[tok[1]] = [x for x in tok[2:] if "=" not in x]
    return out


def instance(name, sub, ports, nets):
    """An instance line of subckt `sub` whose ports (from the cells) are connected by name: nets =
    {port: net}. A port that nets does not name, or a name that is no port, raises."""
    have = ports.get(sub)
    if have is None:
        raise SimError(f"the cells define no subcircuit {sub}")
    if set(have) != set(nets):
        raise SimError(f"subcircuit {sub} has ports {' '.join(have)}; the deck connects {' '.join(sorted(nets))}")
    return f"{name} " + " ".join(nets[p] for p in have) + f" {sub}"


def netlist_models(text):
    """{subckt: {instance: model or subckt name}} of a netlist (top level as ''), lower case."""
    out, scope = {"": {}}, ""
    for line in text.lower().splitlines():
        tok = line.split(";")[0].split()
        if not tok:
            continue
        if tok[0] == ".subckt":
            scope = tok[1]
            out.setdefault(scope, {})
        elif tok[0] == ".ends":
            scope = ""
        elif tok[0][0] in "nmx":
            names = [x for x in tok[1:] if "=" not in x]
            if names:
                out.setdefault(scope, {})[tok[0]] = names[-1]
    return out


# ---------------------------------------------------------------- deck helpers

def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def kick_pwl(times, q, width=KICK_W):
    """Triangular current pulses of charge q centred on the given times."""
    peak = 2 * q / width
    pts = [(0.0, 0.0)]
    for t in times:
        pts += [(t - width / 2, 0.0), (t, peak), (t + width / 2, 0.0)]
    return _pwl(pts)


def read_raw(path):
    try:
        return measure.read_raw(path)
    except MeasureError as err:
        raise SimError(str(err)) from None


def ring_period_guess(corner):
    import ring
    return 1.0 / ring.model_f(corner, BAND, VREG)


def ring_tran(b, name, kicks=(), q=0.0, node="x1", tstop=None):
    """A ring transient (band 16, vreg 0.40 V, real loads) with kicks of q into node."""
    import ring
    vdd = b.params["vdd"]
    lines = ring.sources(vdd) + [f"Vdd vdd 0 {vdd}", f"Vreg vreg 0 {VREG}"]
    lines += ring.ring_lines("r", "vreg", BAND, "nhi", "vdd")
    if len(kicks):
        lines.append(f"Ik 0 {node}_r {kick_pwl(kicks, q)}")
    tstop = float(f"{tstop:.5g}")
    body = "\n".join(lines) + (f"\n.ic v(x1_r)=0 v(x2_r)={VREG} v(x3_r)=0\n.options method=trap\n"
                               f".tran 0.5p {tstop} 0 {RING_TMAX} uic\n.control\nrun\n"
                               f"write {name}.raw v(x1_r) v(x2_r) v(x3_r) i(vam_r)\n{END_MARK}\n.endc\n")
    title = f"noise: ring band {BAND}, vreg {VREG} V"
    if len(kicks):
        title += f", {len(kicks)} kicks of {q:.3g} C into {node}"
    return b.deck(name, body, title), tstop


def ring_edges(data, level=VREG / 2):
    """The crossings of x1, x2, x3 (rising, falling) of a ring transient: six arrays."""
    out = []
    for n in NODES:
        for rising in (True, False):
            out.append(measure.edge_times(data["time"], data[f"{n}_r"], level, rising))
    return out


def ring_frozen_deck(b, ports, states):
    """The ring alone, x1-x3 held at each state in turn: 3 .noise per state, spectra written as raws."""
    vdd = b.params["vdd"]
    lines = [f"Vdd vdd 0 {vdd}", f"Vreg vreg 0 {VREG} ac 1", f"Vhi nhi 0 {vdd}",
             instance("Xr", "ring", ports, {"vreg": "vreg", "vss": "0", "refd": "0", "seli": "0", "bb4": "nhi",
                                            "bb3": "0", "bb2": "0", "bb1": "0", "bb0": "0", "x1": "x1",
                                            "x2": "x2", "x3": "x3"})]
    for n in NODES:
        lines += [f"V{n} {n} 0 {VREG / 2}", f"H{n} s{n} 0 V{n} 1"]
    ctl, plot = [], 0
    for j, st in enumerate(states):
        ctl += [f"alter V{n} dc = {st[i]:.6f}" for i, n in enumerate(NODES)]
        for n in NODES:
            plot += 1
            ctl += [f"noise v(s{n}) Vreg dec 4 1e3 1e10 1", f"setplot noise{2 * plot - 1}",
                    f"write frz_{j:02d}_{n}.raw"]
    body = "\n".join(lines) + "\n.options sparse\n.control\n" + "\n".join(ctl) + '\necho "frz_done = 1"\n.endc\n'
    return b.deck("noise_ring_frz", body, "noise: ring frozen at the kick instants, current noise into x1-x3")


BIAS_NETS = {"vdd": "vdd", "vss": "0", "top": "0", "bot": "0", "ibcp": "ibcp", "ibldo": "ibl", "vpre": "vp"}


def ldo_deck(b, ports):
    r = VREG / LDO_LOAD
    body = "\n".join([
        "Vdd vdd 0 {vdd}", f"Vr vr 0 {VREG} ac 1",
        instance("Xb", "bias", ports, {k: v for k, v in BIAS_NETS.items() if k in ports.get("bias", ())}),
        "Ncp ibcp ibcp 0 0 nmos_lvt l=40n nfin=2  ; the pump's diode on ibcp",
        instance("X1", "ldo", ports, {"vdd": "vdd", "vss": "0", "vref": "vr", "vreg": "vreg", "ibias": "ibl"}),
        f"Rl vreg 0 {r:.6g} noisy=0  ; the ring's 0.5 mA with its loads; its noise is the ring's",
        ".options sparse", ".control", "op", 'echo "vreg_op = $&v(vreg)"',
        "noise v(vreg) Vr dec 10 1e3 1e9 1", "setplot noise1", "write ldo_noise.raw", ".endc"])
    return b.deck("noise_ldo", body, "noise: regulator + bias output noise at vref 0.40 V, 0.5 mA")


def cp_deck(b, ports):
    body = "\n".join([
        "Vdd vdd 0 {vdd} ac 1",
        instance("Xb", "bias", ports, {k: v for k, v in BIAS_NETS.items() if k in ports.get("bias", ())}),
        "Nld ibl ibl 0 0 nmos_slvt l=80n nfin=8  ; the regulator's ibias diode (as its Nmb)",
        "Vup up 0 {vdd}", "Vupb upb 0 0", "Vdn dn 0 {vdd}", "Vdnb dnb 0 0", "Ven en 0 {vdd}",
        instance("Xcp", "cp", ports, {"vdd": "vdd", "vss": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
                                      "en": "en", "ibias": "ibcp", "vcp": "vcp"}),
        f"Vcp vcp 0 {VCP}", "Hs s 0 Vcp 1",
        f"Vdmp xcp.dmp 0 {VCP}  ; Cdmp holds the dump node at vcp through the reset pulse",
        ".options sparse", ".control", "op", 'echo "icp_net = $&i(Vcp)"',
        "noise v(s) Vdd dec 10 1e3 1e10 1", "setplot noise1", "write cp_noise.raw", ".endc"])
    return b.deck("noise_cp", body, "noise: pump current noise into vcp 0.40 V, up and dn both on")


def ref_lines(vdd, ports):
    return [f"Vdd vdd 0 {vdd}", f"Vreg vreg 0 {VREG}",
            f"Vrefs refs 0 pwl(0 0 {REF_T0:.4g} 0 {REF_T0 + REF_EDGE:.4g} {vdd})", f"Rref refs ref {R_SRC} noisy=0",
            instance("Xrefbuf", "refbuf", ports, {"vdd": "vdd", "vreg": "vreg", "vss": "0", "ref": "ref",
                                                  "refd": "refd", "refp": "refp", "refi": "refi"}),
            "Crefp refp 0 1f  ; the detector's refp input",
            instance("Xpulse", "pulse", ports, {"vdd": "vdd", "vreg": "vreg", "vss": "0", "in": "refi", "out": "refd"}),
            instance("Xcbd", "capbank", ports, {"n": "refd", "vss": "0", "bb4": "vreg", "bb3": "0", "bb2": "0",
                                                "bb1": "0", "bb0": "0"}) + "  ; the ring's bank on refd, band 16",
            "Nmd1 0 refd 0 0 nmos_slvt l=40n nfin=128  ; the ring's mux refd NMOS gate (Nmn3)",
            "Nmd2 vreg refd vreg vreg pmos_slvt l=40n nfin=192  ; the ring's mux refd PMOS gate (Nmp3)",
            "Cw_refd refd 0 {0.15f*wire}"]


def ref_tran_deck(b, ports):
    # the operating point goes straight to gmin stepping: at ff, with refbuf's trim at code 31 (the refbuf
    # fault's copy), the direct Newton start failed ('Transient op failed'); gmin stepping found it
    stop = REF_T0 + 0.6e-9
    body = "\n".join(ref_lines(b.params["vdd"], ports)) + (
        f"\n.options method=trap noopiter\n.tran 0.2p {stop:.4g} 0 0.5p\n.control\nrun\nwrite ref_tran.raw\n"
        f"{END_MARK}\n.endc\n")
    return b.deck("noise_ref_tran", body, "noise: reference path, one rising edge of ref"), stop


def ref_frozen_deck(b, ports, held, states):
    """The reference path with every node in `held` fixed; states: [(timed node, {node: volts})]."""
    lines = ref_lines(b.params["vdd"], ports)
    lines[0] += " ac 1"
    src = {}
    for i, n in enumerate(held):
        src[n] = f"Vh{i}"
        lines.append(f"Vh{i} {n} 0 0")
    for k, n in enumerate(REF_PATH):
        lines.append(f"Hs{k} s{k} 0 {src[n]} 1")
    ctl = []
    for j, (node, volts) in enumerate(states):
        k = REF_PATH.index(node)
        ctl += [f"alter {src[n]} dc = {volts[n]:.6f}" for n in held]
        ctl += ["op", f"let ich = i({src[node]})", f'echo "ich_{k} = $&ich"',
                f"noise v(s{k}) Vdd dec 4 1e3 1e10 1", f"setplot noise{2 * j + 1}", f"write ref_frz_{k}.raw"]
    body = "\n".join(lines) + "\n.options sparse\n.control\n" + "\n".join(ctl) + "\n.endc\n"
    return b.deck("noise_ref_frz", body, "noise: reference path frozen at each node's mid-crossing")


# ---------------------------------------------------------------- the measurement

class Result:
    def __init__(self):
        self.keys, self.lines, self.cpu = {}, [], 0.0

    def say(self, text):
        self.lines.append(text)


def _run(b, res, jobs):
    out = b.run_many(jobs, workers=2)
    res.cpu += sum(r[2] for r in out)
    return out


def measure_all(b, corner):
    """All six keys and the detail lines (the ring's split, the kT/P check, CPU)."""
    if corner != b.corner:
        raise SimError(f"asked for corner {corner}, the bench runs {b.corner}")
    cells = b.cells.read_text(errors="replace")
    for inc in re.findall(r'^\s*\.include\s+"?([^"\s]+)"?', cells, re.M | re.I):
        try:
            cells += "\n" + Path(inc).read_text(errors="replace")
        except OSError:
            raise SimError(f"the cells include {inc}, which cannot be read") from None
    models = netlist_models(cells)
    ports = subckt_ports(cells)
    for need in ("ring", "capbank", "ldo", "bias", "cp", "refbuf", "trim", "pulse", "div", "win", "outbuf"):
        if need not in models:
            raise SimError(f"the cells define no subcircuit {need}")
    res = Result()
    temp = b.params.get("temp")
    if temp is None:
        raise SimError("the header sets no temperature")

    # stage 1: the ring's reference transient, the regulator, the pump, the reference path's transient
    t_guess = ring_period_guess(b.corner)
    n_per = WARMUP + KICK_SPACING * K_KICKS + 3
    ref_path, ref_stop = ring_tran(b, "noise_ring_ref", tstop=n_per * t_guess * 1.1)
    ldo_path = ldo_deck(b, ports)
    cp_path = cp_deck(b, ports)
    rt_path, rt_stop = ref_tran_deck(b, ports)
    _, (lv, _, _), (cv, _, _), _ = _run(b, res, [(ref_path, (), ref_stop), (ldo_path, ("vreg_op",), None),
                                                          (cp_path, ("icp_net",), None), (rt_path, (), rt_stop)])

    ring_ref = read_raw(ref_path.parent / "noise_ring_ref.raw")
    t = ring_ref["time"]
    rise = measure.edge_times(t, ring_ref["x1_r"], VREG / 2, True)
    if rise.size < n_per - 1:
        raise SimError(f"the reference ring run has {rise.size} periods, fewer than {n_per - 1}")
    period = float(np.mean(np.diff(rise[WARMUP - 1:])))
    spread = float(np.ptp(np.diff(rise[WARMUP - 1:])))
    b.note(f"ring: period {period * 1e12:.3f} ps (spread {spread * 1e15:.1f} fs over {rise.size - WARMUP} periods)")
    win = (t >= rise[WARMUP - 1]) & (t <= rise[-1])
    i_ring = float(np.trapezoid(ring_ref["i(vam_r)"][win], t[win]) / (t[win][-1] - t[win][0]))
    power = abs(i_ring) * VREG

    # kick times: kick j at phase j T/K, KICK_SPACING periods after kick j-1, on the reference run's edges
    kicks, base = kick_times(rise, period, range(K_KICKS))
    phases = (kicks - base) % period
    # the linearity run: 2q into x1 at every other phase, one kick every KICK_SPACING periods from the same
    # start (the reference run's edges hold for it too)
    lin_idx = list(range(0, K_KICKS, 2))
    lin_kicks, _ = kick_times(rise, period, lin_idx)
    if kicks[-1] + TAIL * period > rise[-1]:
        raise SimError("the reference ring run is too short for the last kick's tail")
    jobs, names = [], []
    for n in NODES:
        p, s = ring_tran(b, f"noise_ring_{n}", kicks, KICK_Q, n, tstop=kicks[-1] + TAIL * period)
        jobs.append((p, (), s))
        names.append(n)
    p, s = ring_tran(b, "noise_ring_lin", lin_kicks, 2 * KICK_Q, "x1", tstop=lin_kicks[-1] + TAIL * period)
    jobs.append((p, (), s))
    names.append("lin")
    # the frozen states: x1-x3 of the reference run at the kick phases, in the period after WARMUP
    t0 = rise[WARMUP]
    states = [[float(np.interp(t0 + ph, t, ring_ref[f"{n}_r"])) for n in NODES] for ph in phases]
    frz_path = ring_frozen_deck(b, ports, states)
    jobs.append((frz_path, ("frz_done",), None))
    names.append("frz")

    # the reference path's frozen states from its transient
    rt = read_raw(rt_path.parent / "ref_tran.raw")
    rt_t = rt["time"]
    held = sorted(k for k in rt if held_node(k))
    ref_states, ref_timing = [], {}
    before = REF_T0 - 10e-12
    for node in REF_PATH:
        v = rt[node]
        v0 = float(np.interp(before, rt_t, v))
        v1 = float(v[np.argmax(np.abs(v - v0))])    # the far end of its first transition
        if abs(v1 - v0) < 0.5 * VREG:
            raise SimError(f"reference path: {node} swings only {v1 - v0:+.3f} V on the edge")
        tc = crossing(rt_t, v, (v0 + v1) / 2, before)
        t10 = crossing(rt_t, v, v0 + 0.1 * (v1 - v0), before)
        ref_timing[node] = (tc, tc - t10)
        ref_states.append((node, {n: float(np.interp(tc, rt_t, rt[n])) for n in held}))
    rf_path = ref_frozen_deck(b, ports, held, ref_states)
    jobs.append((rf_path, tuple(f"ich_{k}" for k in range(len(REF_PATH))), None))
    names.append("ref_frz")

    # stage 2
    out = dict(zip(names, _run(b, res, jobs)))

    # ---- ring sensitivities
    ref_e = ring_edges(ring_ref)
    n_edges = min(len(e) for e in ref_e)
    h = {}
    for n in NODES:
        kd = read_raw(jobs[names.index(n)][0].parent / f"noise_ring_{n}.raw")
        ke = ring_edges(kd)
        m = [min(len(a), len(c)) for a, c in zip(ref_e, ke)]
        h[n] = kick_shifts([a[:k] for a, k in zip(ref_e, m)], [c[:k] for c, k in zip(ke, m)], kicks,
                           SETTLE * period, KICK_W) / KICK_Q
    kd = read_raw(jobs[names.index("lin")][0].parent / "noise_ring_lin.raw")
    ke = ring_edges(kd)
    m = [min(len(a), len(c)) for a, c in zip(ref_e, ke)]
    h2 = kick_shifts([a[:k] for a, k in zip(ref_e, m)], [c[:k] for c, k in zip(ke, m)], lin_kicks,
                     SETTLE * period, KICK_W) / (2 * KICK_Q)
    big = max(float(np.max(np.abs(h[n]))) for n in NODES)
    for n in NODES:
        if np.max(np.abs(h[n])) < 0.2 * big:
            raise SimError(f"the kicks into {n} moved the edges by less than a fifth of the other nodes' kicks")
    lin = linearity(h["x1"][lin_idx], h2)
    b.note(f"ring: {n_edges} edges of each kind; linearity |h(2q) - h(q)| / max|h| = {lin * 100:.2f} %")
    for j in range(K_KICKS):
        b.note(f"  phase {phases[j] / period:.3f} T: h x1 {h['x1'][j] * 1e-3:+.3f}, x2 {h['x2'][j] * 1e-3:+.3f}, "
               f"x3 {h['x3'][j] * 1e-3:+.3f} ps/fC")
    if lin > LIN_TOL:
        raise SimError(f"ring kicks not linear: h at 2q differs from h at q by {lin * 100:.1f} % of max |h|")

    # ---- ring device noise at the frozen instants
    frz_dir = frz_path.parent
    per_dev = {}   # (device, node) -> (white[K], flicker[K])
    for j in range(K_KICKS):
        for n in NODES:
            for dev, (w, kf) in device_noise(read_raw(frz_dir / f"frz_{j:02d}_{n}.raw")).items():
                a = per_dev.setdefault((dev, n), (np.zeros(K_KICKS), np.zeros(K_KICKS)))
                a[0][j], a[1][j] = w, kf
    sig2 = {"total": 0.0}
    hm1 = 0.0
    split_node, split_kind, top = {}, {}, []
    for (dev, n), (w, kf) in per_dev.items():
        s2 = isf_sigma2(phases, period, h[n], np.maximum(w, 0))
        f2 = isf_hm1(phases, period, h[n], np.maximum(kf, 0))
        kind = device_kind(dict(models, **{"": {"xr": "ring"}}), dev)
        sig2["total"] += s2
        hm1 += f2
        split_node[n] = split_node.get(n, 0.0) + s2
        split_kind[kind] = split_kind.get(kind, 0.0) + s2
        top.append((s2, f2, dev, n))
    sigma_c = math.sqrt(sig2["total"])
    floor = kt_p_floor(temp, power, period)
    res.keys["noise_ring_sigma_c_s"] = sigma_c
    res.keys["noise_ring_hm1"] = hm1
    res.say(f"ring: period {period * 1e12:.2f} ps, own current {abs(i_ring) * 1e3:.4f} mA, P {power * 1e6:.1f} uW")
    res.say(f"ring thermal: sigma_c {sigma_c * 1e15:.1f} fs; kT/P floor sqrt((8/3) kT/P T) {floor * 1e15:.1f} fs; "
            f"ratio {sigma_c / floor:.2f}")
    for n in NODES:
        res.say(f"ring thermal by node: {n} {math.sqrt(split_node.get(n, 0)) * 1e15:.1f} fs "
                f"({split_node.get(n, 0) / sig2['total'] * 100:.1f} % of the variance)")
    for kind in sorted(split_kind):
        res.say(f"ring thermal by device type: {kind} {math.sqrt(split_kind[kind]) * 1e15:.1f} fs "
                f"({split_kind[kind] / sig2['total'] * 100:.1f} % of the variance)")
    flick_node = {}
    for s2, f2, dev, n in top:
        flick_node[n] = flick_node.get(n, 0.0) + f2
    for n in NODES:
        res.say(f"ring flicker by node: {n} hm1 {flick_node.get(n, 0):.4g} ({flick_node.get(n, 0) / hm1 * 100:.1f} %)")
    for s2, f2, dev, n in sorted(top, reverse=True)[:6]:
        b.note(f"  ring device {dev} on {n}: {s2 / sig2['total'] * 100:.1f} % of the thermal variance, "
               f"{f2 / hm1 * 100:.1f} % of hm1")
    if sigma_c < FLOOR_LEAST * floor:
        raise SimError(f"ring thermal jitter {sigma_c * 1e15:.1f} fs is under {FLOOR_LEAST} x the kT/P floor "
                       f"{floor * 1e15:.1f} fs")

    # ---- regulator and pump
    ld = read_raw(ldo_path.parent / "ldo_noise.raw")
    white, hm = white_and_flicker(ld["frequency"], ld["onoise_spectrum"] ** 2)
    res.keys["noise_ldo_white_v2_hz"], res.keys["noise_ldo_hm1_v2"] = white, hm
    f = ld["frequency"]
    s = ld["onoise_spectrum"] ** 2
    res.say(f"regulator: vreg {lv['vreg_op']:.4f} V; S_v at 10 kHz {np.interp(1e4, f, s):.3g}, 1 MHz "
            f"{np.interp(1e6, f, s):.3g}, 10 MHz {np.interp(1e7, f, s):.3g}, 100 MHz {np.interp(1e8, f, s):.3g} V^2/Hz;"
            f" flicker corner {hm / white / 1e3:.1f} kHz")
    top_ldo = sorted(((w, d) for d, (w, _) in device_noise(ld, WHITE_BAND, FLICKER_BAND).items()), reverse=True)[:3]
    res.say("regulator white, largest parts: " + ", ".join(f"{d} {w / white * 100:.0f} %" for w, d in top_ldo))
    cd = read_raw(cp_path.parent / "cp_noise.raw")
    cw, ch = white_and_flicker(cd["frequency"], cd["onoise_spectrum"] ** 2)
    res.keys["noise_cp_white_a2_hz"] = cw
    res.say(f"pump: net current with both on {cv['icp_net'] * 1e6:+.3f} uA; white {math.sqrt(cw) * 1e12:.3f} pA/rtHz,"
            f" flicker corner {ch / cw / 1e3:.1f} kHz")

    # ---- reference path
    vals = out["ref_frz"][0]
    rf_dir = rf_path.parent
    part = {}
    for k, node in enumerate(REF_PATH):
        dn = device_noise(read_raw(rf_dir / f"ref_frz_{k}.raw"))
        s_k = sum(w for w, _ in dn.values())
        tc, tau = ref_timing[node]
        part[node] = edge_sigma2(s_k, tau, vals[f"ich_{k}"])
        b.note(f"  ref path {node}: crossing {(tc - REF_T0) * 1e12:.1f} ps after ref, transition {tau * 1e12:.1f} ps, "
               f"I {abs(vals[f'ich_{k}']) * 1e6:.2f} uA, S {s_k:.3g} A^2/Hz: {math.sqrt(part[node]) * 1e15:.2f} fs")
    res.keys["noise_ref_sigma_s"] = math.sqrt(sum(part.values()))
    worst = max(part, key=part.get)
    res.say(f"reference path: {len(REF_PATH)} nodes; refd alone {math.sqrt(part['refd']) * 1e15:.2f} fs, the largest "
            f"part {worst} {math.sqrt(part[worst]) * 1e15:.2f} fs")

    for k in KEYS:
        v = res.keys.get(k)
        if v is None or not math.isfinite(v) or v <= 0:
            raise SimError(f"{k} has no positive finite value ({v!r})")
    res.say(f"cpu: {res.cpu / 60:.2f} min over {len(jobs) + 4} ngspice runs")
    for line in res.lines:
        b.note(line)
    return res


def measure_noise(bench, corner):
    """The six noise_* keys of the model's parameter file at the corner (floats, SI units)."""
    return dict(measure_all(bench, corner).keys)


# ---------------------------------------------------------------- command line

def budget_view(keys, dlnf_dv, n=N_BUDGET, t_ref=1 / F_REF):
    """Each white part as the jitter it adds in one reference cycle (s), against the architecture plan's
    random-jitter budget: the ring's phase runs free for n periods between injections, sqrt(n) sigma_c;
    the regulator's white noise moves the ring's frequency by dlnf_dv per volt, a white y whose phase
    walks (S_y / 2) t_ref over the cycle; the reference path's edge jitter as it is. (The specification's
    figure, 10 kHz-100 MHz with the loop and its reset, is the model's.)"""
    measure.finite([keys.get("noise_ring_sigma_c_s"), keys.get("noise_ldo_white_v2_hz"),
                    keys.get("noise_ref_sigma_s"), dlnf_dv, n, t_ref], "budget view")
    return {"ring": math.sqrt(n) * keys["noise_ring_sigma_c_s"],
            "regulator": abs(dlnf_dv) * math.sqrt(keys["noise_ldo_white_v2_hz"] / 2 * t_ref),
            "reference path": keys["noise_ref_sigma_s"]}


def main():
    import ring
    b = Bench("noise")
    t0 = time.time()
    res = measure_all(b, b.corner)
    # the ring's d ln f / dvreg at band 16 (the ring bench's Kv decks), for the budget view only
    jobs = [ring.kv_deck(b, side) for side in "mp"]
    kv = b.run_many([j[:3] for j in jobs], workers=2)
    res.cpu += sum(r[2] for r in kv)
    fm, fp = (ring.edge_freq(r[0], j[3][0], ring.COUNT_AUX) for r, j in zip(kv, jobs))
    dlnf = math.log(fp / fm) / (2 * ring.DV_KV)
    view = budget_view(res.keys, dlnf)
    for k in KEYS:
        print(f"{k} = {res.keys[k]:.6g}", flush=True)
    for line in res.lines:
        print(f"# {line}")
    print(f"# budget view, white parts, per reference cycle (N = {N_BUDGET}, T_ref = {1e9 / F_REF:.0f} ns; "
          f"ring d ln f/dvreg {dlnf:.3f} /V at band {BAND}):")
    for name, value in view.items():
        print(f"#   {name}: {value * 1e12:.3f} ps (budget {BUDGET_PS[name]} ps)")
    print(f"# cpu with the Kv decks: {res.cpu / 60:.2f} min; wall: {(time.time() - t0) / 60:.1f} min")


def selftest():
    """Known answers; garbled inputs must raise (tests/test_noise_bench.py runs more)."""
    period = 300e-12
    ph = np.arange(20) * period / 20
    assert abs(periodic_weights(ph, period).sum() - period) < 1e-24
    assert abs(isf_sigma2(ph, period, np.full(20, 2e3), np.full(20, 1e-23)) - period * 4e6 * 0.5e-23) < 1e-40
    must_raise([lambda: isf_sigma2(ph, period, np.ones(19), np.ones(20)),
                lambda: white_and_flicker([1, 2, 3], [1, 1, 1]),
                lambda: edge_sigma2(1e-24, 0.0, 1e-6)])
    print("noise selftest: pass")


if __name__ == "__main__":
    entry("noise", main, selftest)
