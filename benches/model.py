#!/usr/bin/env python3
"""Model bench: measures every block at the corner and writes the model's parameter file, then runs the
C++ model (the architecture plan, The model's equations; model/README.md holds the file's keys, units and
signs).

At the corner of $SIGNOFF_HEADER (by hand: CORNER) it runs its own short decks, side by side, one ngspice
thread each ($MODEL_WORKERS at a time, default 2). No deck is shared with another bench and nothing is
cached: the decks are written by this bench into its run folder, the ring's from the plain deck
benches/ring_free.sp, most others by the deck functions of the block benches (skew, window, pfd, ldo), so
that they are those benches' decks, with the time steps and lengths that each deck's line names (the cost
table below gives what each setting did to the keys).
  ring_vVVV_bBB   ring_free.sp: band BB free-running at vreg VVV/100 V (0.30, 0.35, 0.40, 0.45, 0.50)
                  with its real loads (div, win, outbuf), started by uic, its length and largest step from
                  the ring bench's tuning model, retried once with 0.7 x the step on 'Timestep too small'
                  (the ring bench's rule); bands RING_BANDS only: band 0 and band 16 at every vreg point,
                  each other bit alone (1, 2, 4, 8) and all ones (31) at 0.30 and 0.50 V, and between
                  those their added period T - T0 as a share of band 16's, linear in vreg (share_fill).
                  The other bands by band_table: a period a bit, T = T0 + sum dT_k, plus c dT_i dT_j for
                  each pair of the band's bits, c set by band 31
                  -> ring_vreg_v, ring_f_hz_bBB (each interpolated band's comment says so)
  lock_bBB        benches/model_lock.sp, the ring in the lock state (design review M2, M5): reference path
                  (refbuf, pulse), ring, div, win, the fb path (lvl, hold, trim) and the detector as the IP
                  connects them, vreg stiff at the band's lock state (the vreg where it runs N f_ref, N the
                  one the band search keeps it at: lock_state), the divider at N; a capture, four injecting
                  cycles whose reference edges are placed for waits of about 44, 14, 0 and -14 ps (inj_plan;
                  each wait read back), one skip cycle (inj_en low). Bands: those the band search keeps at
                  N = 16 and 10 at vpre (kept_band, from the ring table), and the fastest and slowest bands
                  with a lock state (0 and 31 where they have one); the band kept at N =
                  16 has trim codes 0 and 31 in two of its cycles and runs on past the skip cycle until its
                  window times out. Time points: a 60 GHz sine over each cycle's edges and the
                  start (steps of about 2.2 ps), 6 ps elsewhere (ff: 3 ps); on 'Timestep too small' once
                  more at 0.7 x; where the waits read miss -3 .. 35 ps, once more with the edges moved
                  -> inj_band, and per band by wait: inj_wait_s_bBB, inj_mux_s_bBB (refd -> x1), inj_d_s_bBB
                  (D), inj_skew_s_bBB (e + tau at trim 16), inj_shift_s_bBB (fb's shift against the skip
                  cycle); skew_e16_s, halfper_d_s, fb_shift16_s (the tables at band 16, wait 0); trim_lsb_s, trim_path_fb
                  (the edge the codes move), refd_width_s, win_timeout_s (the reference band's deck)
  tau_ltCC_N      detector + pump + filter (the detector bench's deck, three cycles at one offset, its time
                  points as tau_grid: every 1 ps around the judged cycle's rising edges, 2 ps around the
                  warm-up cycles', none at refp's fall) with the up and dn edges of the judged cycle
                  added: at lt 16 the detector bench's secant on
                  the net charge (to 0.05 ps) -> pfd_tau0_s, and the up/dn overlap of its last run ->
                  pfd_trst_s; at lt 0 and 31 one run at the lt 16 point -/+ 1.5 ps a code, the zero along
                  the charge's slope of lt 16's first two runs (a second run, and the line through the
                  two, where that step exceeds 1 ps)
                  -> pfd_lt_lsb_s
  sign_1..3       the detector bench's sign decks (time points as READ_GRID: every 2 ps around each cycle's
                  edges, to 100 ps past them), a warm-up 20 ps early (reads 1), then the offsets rising: a
                  4 ps grid over -8..+8 ps, then 1 and 0.25 ps grids inside the step where sign changed ->
                  pfd_sign_zero_s, the decision point after a 1 (the middle of the last step, 0.125 ps
                  either way)
  sign0_1..3      the same with a warm-up 20 ps late (reads 0) and the offsets falling ->
                  pfd_sign_zero_after0_s, the decision point after a 0; figure sign_history_ps, the first
                  less the second (the budget's sign repeatability: 0.5 ps)
  wide_1..3       the detector bench's deck (as its sign decks, wide read 100 ps before refp falls; time
                  points as WIDE_GRID: every 2 ps around each cycle's rising edges, to 200 ps past them): fb
                  late and early by 10..58 ps in 12 ps steps, then 4 and 2 ps steps inside each side's step
                  -> pfd_wide_s = the least |offset| at which wide reads 1 (the lesser side) + pfd_trst_s
  pump            the detector bench's pump deck cut to vcp 0.40 V: one pump on the bias block's ibcp (the
                  IP's bias; its currents are the keys) and one on the detector bench's ideal 20 uA
                  (logged) -> icp_up_a, icp_dn_a from the charge of 200 ps pulses of up and of dn alone;
                  largest step PUMP_TMAX (2 ps; 0.5 ps before)
  filter          the detector bench's filter deck, largest step FILTER_TMAX (10 ps; the detector bench's
                  2 ps): total C with cal low and high; with C2 from the
                  netlist, lf_c1_f = C(cal low) - C2, lf_c1b_f = C(cal low) - C(cal high)
  lf_rsw          lf alone, cal and preset low, +-1 uA into C1b's bottom plate: lf_rsw_ohm = dV/dI
  (netlist)       lf_r_ohm, lf_c2_f: spice/lf.sp's R1 and the capacitors vctrl-vss (C2 and the wire
                  load) with the corner's rscale, cscale, wire
  bias            the bias block at DC (as the ring bench's bias deck), one copy with its controls low, one
                  with top high, one with bot high, its current outputs into the pump's and the regulator's
                  diodes -> vpre_v, vtop_v, vbot_v (ports by name, in the block's order; a control port
                  the block lacks leaves its key unmeasured and the bench fails)
  ldo_ac          the regulator bench's three copies at vref 0.40 V and one load, 0.5 mA on a resistor (a
                  round figure for the ring with its loads near 4 GHz, not measured here): closed-loop
                  -3 dB bandwidth, the phase margin by the loop break, PSRR at 100 MHz and at 1 MHz
                  (LDO_F_LF: the low-frequency rejection a supply step meets), vreg - vref at DC
  noise_*         from measure_noise(bench, corner) of benches/noise.py; without it the file is written
                  without them and the bench exits 1 ('noise measurements missing')
A detector deck (tau, sign, wide) that stops on 'Timestep too small' runs once more with the detector
bench's own time points (1 ps at both of refp's edges in every cycle: detector_run).
The file model.params goes to the run folder; each value carries a comment naming its decks. Then the
model runs in the run folder: build/model/mdll_model --params model.params --bench; its figure lines
(name = number; a leading 'model.' is dropped, signoff adds the bench's name) are passed through.

Figures: the model's, the step figures, codes_changed (codes_figures), then cpu_min_<deck> for every deck
(a deck retried by the ring bench's or the detector rule counts its second run; model: the model's bench
run, model_step_codes: its step and codes runs), cpu_min_total and wall_min (the whole bench).

Cost (make model CORNER=..., MODEL_WORKERS=3, on a machine shared with two other benches, whose load moves
a deck's CPU by about 10 % from run to run): CPU minutes at tt before these settings -> now, and the keys'
changes against the run before them (at tt unless named; at ss and ff against the same bench before them):
  ring decks        0.79 -> 0.43  20 decks in place of 35 (bits 1-8 and band 31 at 0.30 and 0.50 V only):
                                  against a table of every band measured, worst error -0.24 / -0.18 /
                                  -0.24 % at tt / ss / ff (-0.24 / -0.19 / -0.26 % before); bits 1-8 and
                                  band 31 at 0.35-0.45 V moved by 0.04 % at most, the interpolated bands by
                                  0.07 % (ff: 0.09 %)
  lock decks        1.82 -> 3.86  (ss 3.68, ff 7.23: a 3 ps step, and band 0 run twice, its waits read 28 ps
                                  past those set) four lock decks (96 000 Newton iterations at tt; band 31's
                                  22 000, against 66 000 at a 1 ps step throughout) in place of the skew decks
                                  nat400, inj400 (1.17) and the window decks free_b16, inj_n10_b16 (0.65),
                                  whose keys they now measure in lock. Against one deck at a 1 ps step (band
                                  31, tt): mux within 0.01 ps, D 0.01, e + tau 0.09, fb's shift 0.05 ps; with
                                  the sine at 45 GHz (steps of 2.9 ps) e + tau was 0.23 ps off; largest steps
                                  of 8 and 10 ps stopped on 'Timestep too small' (refbuf's and pulse's nodes);
                                  a divider at 10 in place of N holds refp high across cycles (refbuf's hold:
                                  2.7 ns a cycle)
  tau decks         1.84 -> 0.89  tau_grid: pfd_tau0_s -0.005 ps (ss, ff: +0.001, +0.006), pfd_lt_lsb_s
                                  0.02 % at most, pfd_trst_s the same
  sign, wide        2.79 -> 1.37  READ_GRID, WIDE_GRID: pfd_sign_zero_s and pfd_wide_s the same at all three
  pump, filter      0.37 -> 0.09  icp_up_a -0.04 % (ff: -0.14 %), lf_c1_f and lf_c1b_f -0.03 %
  noise decks       3.17 -> 0.79  benches/noise.py (10 kicks a node, a 3.5 ps step): noise_ring_sigma_c_s
                                  -0.10 / -0.34 / -0.08 %, noise_ring_hm1 -0.48 / -0.68 / -1.09 % at tt /
                                  ss / ff, the other noise keys the same
  model             0.65 -> 0.62  C++: about 0.15 min of it the 192 starts, the rest the eight 420 us
                                  jitter runs; its step and codes runs 0.01 min
  total             13.5 -> 6.0   (ss 13.5 -> 6.1, ff 14.2 -> 6.6; wall 5.9 -> 2.7 min): the codes the logic
                                  picks the same at every corner (codes_changed 0); with the lock decks 8.4
                                  (ss 8.5, ff 12.2; wall 3.9, 4.2, 5.0 min)
Exit 1 (with the reason) on any failed deck or measurement, a missing key, missing noise measurements,
a missing model executable, or a model that fails or prints no figure.

Usage: make model CORNER=tt; python3 benches/model.py --params-only OUT (the file at $CORNER to OUT, no
model run).
"""
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402

import ldo  # noqa: E402
import measure  # noqa: E402
import pfd  # noqa: E402
import presets  # noqa: E402
import ring  # noqa: E402
import skew  # noqa: E402
import window  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import END_MARK, REFUSED, ROOT, Bench, SimError, figure, help_asked, on_smaller_steps, step_collapsed  # noqa: E402

F_REF = 250e6
RING_VREGS = (0.30, 0.35, 0.40, 0.45, 0.50)
BANDS = 32
BAND_BITS = 5
RING_BANDS = (0, 1, 2, 4, 8, 16, 31)   # measured: band 0, each bit alone, all ones (band_table: the rest)
RING_FULL = (0, 16)        # measured at every vreg point; the other bands of RING_BANDS at RING_ENDS only,
RING_ENDS = (0.30, 0.50)   # and between them from their share of band 16's added period (share_fill)
VREG_MID = 0.40
LDO_LOAD = 0.5e-3          # A: a round figure for the ring with its loads near 4 GHz (not measured here)
LDO_F_LF = 1e6             # Hz: the regulator's low-frequency rejection (a supply step's settled share)
CP_DIODE = ldo.CP_DIODE    # the pump's bias diode, as the regulator bench loads ibcp
LDO_DIODE = "nmos_slvt l=80n nfin=8"   # the regulator's reference diode (its Nmb), the load on ibldo
LT_MID, LT_ENDS = 16, (0, 31)
LSB_GUESS_PS = 1.5         # lt step for the end codes' starting points (architecture plan: 1.5 ps/LSB)
END_SPAN_PS = 4.0          # lt 16: the secant starts at -/+ this
END_STEP_PS = 1.0          # end codes: the longest step taken on one run's charge
SIGN_RANGE_PS = (-8.0, 8.0)        # fb - refp searched for the sign flop's zero
SIGN_STEPS_PS = (4.0, 1.0, 0.25)   # its grids: 4 ps over the range, then 1 and 0.25 ps inside the step
SIGN_WARM_PS = 20.0                # the sign decks' warm-up: this early (reads 1) or late (reads 0)
PUMP_TMAX = "2p"           # pump deck's largest step (0.5 ps before: the currents within 0.04 % at tt)
FILTER_TMAX = "10p"        # filter deck's (the detector bench's 2 ps: its capacitances within 0.03 % at tt)
WIDE_RANGE_PS = (10.0, 58.0)       # |fb - refp| searched for wide's threshold (60 ps less the reset pulse)
WIDE_STEPS_PS = (12.0, 4.0, 2.0)   # its grids: 12 ps over the range, then 4 and 2 ps inside the step
RSW_CURRENTS = (-1e-6, 0.0, 1e-6)   # the dc sweep of the lf_rsw deck
EDGE_AFTER = 100e-12       # detector decks: time points from 30 ps before the edges of the sign decks' cycles
                           # and the charge decks' warm-ups to this past them (tau_grid, READ_GRID, WIDE_GRID);
                           # the detector bench's grid on a retry
EXE = ROOT / "build" / "model" / "mdll_model"

NOISE_KEYS = ("noise_ring_sigma_c_s", "noise_ring_hm1", "noise_ldo_white_v2_hz", "noise_ldo_hm1_v2",
              "noise_cp_white_a2_hz", "noise_ref_sigma_s")
KEYS = (("corner", "vdd_v", "temp_c", "f_ref_hz", "ring_vreg_v")
        + tuple(f"ring_f_hz_b{b:02d}" for b in range(BANDS))
        + ("trim_lsb_s", "trim_path_fb", "skew_e16_s", "refd_width_s", "halfper_d_s", "fb_shift16_s", "win_timeout_s",
           "inj_band",
           "pfd_trst_s", "pfd_tau0_s",
           "pfd_lt_lsb_s", "pfd_sign_zero_s", "pfd_sign_zero_after0_s", "pfd_wide_s", "icp_up_a", "icp_dn_a", "lf_c1_f", "lf_c1b_f",
           "lf_r_ohm", "lf_c2_f", "lf_rsw_ohm", "vpre_v", "vtop_v", "vbot_v", "ldo_bw_hz", "ldo_pm_deg",
           "ldo_psrr_db_100m", "ldo_psrr_db_lf", "ldo_offset_v")
        + NOISE_KEYS)
CORNER_NAMES = ("tt", "ss", "ff")


# ================================================================ the parameter file (pure)

def _finite_number(v):
    return isinstance(v, (int, float, np.floating)) and not isinstance(v, bool) and math.isfinite(v)


def is_list_key(key):
    """Whether a key of the file holds a list: the ring table (ring_*) and the lock-state tables (inj_*)."""
    return key.startswith(("ring_", "inj_"))


def format_value(key, value):
    """The text of one value: the corner's name, a list of numbers (ring_* at least 5; inj_band: band
    codes, rising; inj_*_bBB at least 2), or one number."""
    if key == "corner":
        if value not in CORNER_NAMES:
            raise MeasureError(f"corner {value!r} is not one of {', '.join(CORNER_NAMES)}")
        return value
    if key == "ring_vreg_v" or key.startswith("ring_f_hz_b"):
        if isinstance(value, (str, bytes)) or not hasattr(value, "__len__"):
            raise MeasureError(f"{key}: {value!r} is not a list of numbers")
        values = list(value)
        if len(values) < 5 or not all(_finite_number(v) for v in values):
            raise MeasureError(f"{key}: {values!r} is not a list of at least 5 finite numbers")
        return " ".join(f"{float(v):.10g}" for v in values)
    if key.startswith("inj_"):
        if isinstance(value, (str, bytes)) or not hasattr(value, "__len__"):
            raise MeasureError(f"{key}: {value!r} is not a list of numbers")
        values = list(value)
        if len(values) < 2 or not all(_finite_number(v) for v in values):
            raise MeasureError(f"{key}: {values!r} is not a list of at least 2 finite numbers")
        if key == "inj_band":
            if any(int(v) != v or not 0 <= v < BANDS for v in values) or any(b <= a for a, b in zip(values, values[1:])):
                raise MeasureError(f"inj_band: {values!r} is not a rising list of band codes")
            return " ".join(str(int(v)) for v in values)
        return " ".join(f"{float(v):.10g}" for v in values)
    if not _finite_number(value):
        raise MeasureError(f"{key} = {value!r} is not a finite number")
    return f"{float(value):.10g}"


def file_keys(values):
    """The file's keys in order: KEYS, with each table band's lock-state lists after inj_band (the bands
    that values["inj_band"] names; none where it is missing)."""
    keys = list(KEYS)
    bands = values.get("inj_band")
    if bands is not None:
        format_value("inj_band", bands)
        i = keys.index("inj_band") + 1
        keys[i:i] = inj_keys([int(band) for band in bands])[1:]
    return keys


def params_text(values, sources, missing_ok=()):
    """The parameter file: every key of file_keys in order, 'key = value  # source'. values: {key: value};
    sources: {key: the decks that measured it}. A key that is missing (unless listed in missing_ok), has
    no source, is not a finite number, or is not a key of the file raises MeasureError."""
    keys = file_keys(values)
    unknown = sorted(set(values) - set(keys))
    if unknown:
        raise MeasureError(f"keys the model does not know: {', '.join(unknown)}")
    lines, absent = [], []
    for key in keys:
        if key not in values:
            if key in missing_ok:
                absent.append(key)
                continue
            raise MeasureError(f"no value for {key}")
        src = sources.get(key)
        if not src or "\n" in src:
            raise MeasureError(f"{key}: no source deck named")
        lines.append(f"{key} = {format_value(key, values[key])}  # {src}")
    head = [f"# dilate-mclk model parameters, corner {values.get('corner', '?')}: measured by the model bench "
            "(benches/model.py); keys and units as model/README.md",
            f"# generated file: CORNER={values.get('corner', '?')} python3 benches/model.py --params-only OUT "
            "writes it (the model bench writes the same file in its run folder)"]
    if absent:
        head.append(f"# incomplete: no value for {', '.join(absent)} (the model refuses this file)")
    return "\n".join(head + lines) + "\n"


def read_params(text):
    """{key: str} of a parameter file (for the tests and for checking a written file)."""
    out = {}
    for n, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        if "=" not in body:
            raise MeasureError(f"line {n}: no '='")
        key, value = (s.strip() for s in body.split("=", 1))
        out[key] = value
    return out


# ================================================================ measuring functions (pure)

def overlap_width(up_rise, up_fall, dn_rise, dn_fall, limit=200e-12):
    """The detector's reset pulse: how long up and dn are both high, min(falls) - max(rises)."""
    measure.finite([up_rise, up_fall, dn_rise, dn_fall], "overlap width")
    if up_fall <= up_rise or dn_fall <= dn_rise:
        raise MeasureError("overlap width: a pulse falls before it rises")
    w = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    if not 0 < w < limit:
        raise MeasureError(f"overlap width {w * 1e12:.2f} ps: up and dn are not both high for 0..{limit * 1e12:.0f} ps")
    return w


def linear_zero(x0, q0, x1, q1):
    """Zero of the line through (x0, q0), (x1, q1); the charge must rise with x (fb later: more up)."""
    measure.finite([x0, q0, x1, q1], "linear zero")
    if x1 == x0:
        raise MeasureError("linear zero: the two offsets are equal")
    slope = (q1 - q0) / (x1 - x0)
    if slope <= 0:
        raise MeasureError(f"linear zero: the charge does not rise with fb's delay (slope {slope:.4g})")
    return x0 - q0 / slope


def wide_threshold(offsets, readings):
    """(last |offset| read 0, first |offset| read 1) of one side: |offsets| increasing, the readings a run
    of 0s then a run of 1s (each a clean 0 or 1); anything else raises."""
    offsets = measure.finite(offsets, "wide offsets")
    if len(offsets) != len(readings) or len(offsets) < 2:
        raise MeasureError("wide threshold: one reading an offset, at least two")
    if any(b <= a for a, b in zip(offsets, offsets[1:])):
        raise MeasureError("wide threshold: offsets must increase")
    if any(r not in (0, 1) for r in readings):
        raise MeasureError(f"wide threshold: a reading between the rails in {readings}")
    flips = [i for i in range(len(readings) - 1) if readings[i] != readings[i + 1]]
    if readings[0] != 0 or len(flips) != 1:
        raise MeasureError(f"wide threshold: wide {readings} over {offsets} ps does not go once from 0 to 1")
    return offsets[flips[0]], offsets[flips[0] + 1]


def band_bits(band):
    """The bits set in a band code (0..BANDS-1), lowest first."""
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS:
        raise MeasureError(f"band {band!r} is not a code 0..{BANDS - 1}")
    return [k for k in range(BAND_BITS) if band >> k & 1]


def band_table(measured):
    """Every band's frequencies from a few measured bands, one vreg point at a time. The band bank is
    binary-weighted capacitance, so a band's period is band 0's plus one period a bit,
        T(band) = T0 + sum over its bits k of dT_k + c sum over its pairs of bits i < j of dT_i dT_j,
    with dT_k = T(2^k) - T0 and c set so that the all-ones band (31) comes out as measured (the bits'
    periods add a little less than their sum). measured: {band: [f at each vreg point]} holding band 0,
    each single bit and band 31; any other measured band is kept as measured. Returns ({band: [f]} for
    every band, sorted list of the measured bands). Refuses a missing band, unequal or non-finite lists,
    a bit that does not slow the ring, bits that are not binary-weighted (each bit's period 1.5..2.5 times
    the one below: a factor-2 slip in a band code) and a correction over 10 % of band 31's added period."""
    need = sorted({0, BANDS - 1} | {1 << k for k in range(BAND_BITS)})
    lacking = [band for band in need if band not in measured]
    if lacking:
        raise MeasureError(f"ring table: bands {lacking} are not measured")
    for band in measured:
        band_bits(band)
    rows = {band: measure.finite(list(f), f"ring band {band}") for band, f in measured.items()}
    points = {len(f) for f in rows.values()}
    if len(points) != 1 or points == {0}:
        raise MeasureError(f"ring table: the measured bands hold {sorted(points)} vreg points, not one count")
    if any(x <= 0 for f in rows.values() for x in f):
        raise MeasureError("ring table: a frequency that is not positive")
    table = {band: [] for band in range(BANDS)}
    for i in range(points.pop()):
        period = {band: 1.0 / f[i] for band, f in rows.items()}
        d = [period[1 << k] - period[0] for k in range(BAND_BITS)]
        if min(d) <= 0:
            raise MeasureError(f"ring table, vreg point {i}: a bit does not slow the ring (bit periods {d})")
        ratios = [d[k + 1] / d[k] for k in range(BAND_BITS - 1)]
        if not all(1.5 <= r <= 2.5 for r in ratios):
            raise MeasureError(f"ring table, vreg point {i}: bit periods {d} are not binary-weighted "
                               f"(ratios {[round(r, 3) for r in ratios]})")
        pairs = sum(d[a] * d[c] for a in range(BAND_BITS) for c in range(a + 1, BAND_BITS))
        added = period[BANDS - 1] - period[0]
        c = (added - sum(d)) / pairs
        if abs(c * pairs) > 0.1 * added:
            raise MeasureError(f"ring table, vreg point {i}: band 31's period is {(added - sum(d)) * 1e12:+.3f} ps "
                               "off the sum of its bits, over 10 % of its added period")
        for band in range(BANDS):
            if band in period:
                table[band].append(1.0 / period[band])
                continue
            bits = band_bits(band)
            t = period[0] + sum(d[k] for k in bits)
            t += c * sum(d[a] * d[b] for n, a in enumerate(bits) for b in bits[n + 1:])
            table[band].append(1.0 / t)
    return table, sorted(rows)


def share_fill(measured, vregs=RING_VREGS):
    """The vreg points where a band of the ring was not measured, from its added period's share of band
    16's: s(v) = (T(v) - T0(v)) / (T16(v) - T0(v)), linear in vreg between the two measured points around
    v, gives T(v) = T0(v) + s(v) (T16(v) - T0(v)) (at tt, ss and ff against every band measured at every
    point, bits 1, 2, 4, 8 and band 31 so from 0.30 and 0.50 V moved those bands by 0.05 % at most, and the
    interpolated bands' worst error not at all). measured: {band: [f or None at each vreg point]}, bands
    0 and 16 at every point. Returns ({band: [f at every point]}, {band: [indices filled]}). A band 0 or
    16 point missing, a band with fewer than two points or a point to fill outside the measured ones, a
    frequency that is not positive and finite, or a share outside (0, 2) raises."""
    vregs = list(measure.finite(list(vregs), "ring vreg points"))
    rows, filled = {}, {}
    for band, f in measured.items():
        band_bits(band)
        if len(f) != len(vregs):
            raise MeasureError(f"ring band {band}: {len(f)} values for {len(vregs)} vreg points")
        got = [i for i, x in enumerate(f) if x is not None]
        if any(not _finite_number(f[i]) or f[i] <= 0 for i in got):
            raise MeasureError(f"ring band {band}: a frequency that is not positive and finite in {f}")
        rows[band] = (list(f), got)
    for band in (0, 16):
        if band not in rows or len(rows[band][1]) != len(vregs):
            raise MeasureError(f"ring table: band {band} is not measured at every vreg point")
    t0 = [1.0 / x for x in rows[0][0]]
    d16 = [1.0 / x - a for x, a in zip(rows[16][0], t0)]
    if min(d16) <= 0:
        raise MeasureError("ring table: band 16 is not slower than band 0")
    out = {}
    for band, (f, got) in rows.items():
        if len(got) == len(vregs):
            out[band] = f
            continue
        if len(got) < 2:
            raise MeasureError(f"ring band {band}: measured at {len(got)} vreg point(s), two at least")
        share = {i: (1.0 / f[i] - t0[i]) / d16[i] for i in got}
        if not all(0 < x < 2 for x in share.values()):
            raise MeasureError(f"ring band {band}: added period {share} of band 16's, not within (0, 2)")
        new = list(f)
        for i in (i for i in range(len(vregs)) if f[i] is None):
            lo = max((j for j in got if j < i), default=None)
            hi = min((j for j in got if j > i), default=None)
            if lo is None or hi is None:
                raise MeasureError(f"ring band {band}: vreg {vregs[i]} V lies outside its measured points")
            x = (vregs[i] - vregs[lo]) / (vregs[hi] - vregs[lo])
            new[i] = 1.0 / (t0[i] + (share[lo] + x * (share[hi] - share[lo])) * d16[i])
            filled.setdefault(band, []).append(i)
        out[band] = new
    return out, filled


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
           "f": 1e-15}


def spice_number(text):
    """A SPICE number with an optional scale suffix and unit (7k, 0.8p, 1meg, 2.5e-3, 7kohm); other
    trailing letters are refused."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:(meg|[tgkmunpf])[a-z]*)?", text.strip().lower())
    if not m:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(m[1]) * _SUFFIX.get(m[2], 1.0)


def netlist_value(expr, params):
    """A passive's value from its netlist text: a number, or {a*b*...} of numbers and corner parameters."""
    text = expr.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    value = 1.0
    for factor in text.split("*"):
        factor = factor.strip()
        if re.fullmatch(r"[A-Za-z_]\w*", factor) and factor.lower() not in _SUFFIX:
            if factor not in params:
                raise MeasureError(f"{expr}: no corner parameter {factor}")
            value *= params[factor]
        else:
            value *= spice_number(factor)
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{expr} gives {value}, not a positive value")
    return value


def elements(subckt, kind):
    """[(name, node1, node2, value text)] of the R or C lines of a subcircuit's text."""
    found = []
    for line in subckt.splitlines():
        body = line.split(";", 1)[0].strip()
        if not body or body.startswith("*") or not body[0].upper() == kind:
            continue
        parts = body.split()
        if len(parts) < 4:
            raise MeasureError(f"a garbled element line: {line.strip()}")
        found.append((parts[0], parts[1].lower(), parts[2].lower(), parts[3]))
    return found


def between(subckt, kind, a, b, params):
    """{name: value} of the elements of a kind (R or C) between nodes a and b, in either order."""
    out = {n: netlist_value(v, params) for n, p, q, v in elements(subckt, kind) if {p, q} == {a, b}}
    if not out:
        raise MeasureError(f"no {kind} between {a} and {b}")
    return out


def lf_caps(c_normal, c_cal, c2):
    """(C1, C1b) from the filter's total capacitance with cal low and high and C2."""
    measure.finite([c_normal, c_cal, c2], "filter capacitances")
    c1, c1b = c_normal - c2, c_normal - c_cal
    if not (c2 > 0 and c_cal > c2 and 0 < c1b < c1):
        raise MeasureError(f"filter: C {c_normal:.4g} F (cal low), {c_cal:.4g} F (cal high) and C2 {c2:.4g} F "
                           "do not give 0 < C1b < C1")
    return c1, c1b


def slope_resistance(currents, voltages):
    """dV/dI of a two-or-more-point sweep (ohm), positive."""
    i, v = measure.finite(currents, "currents"), measure.finite(voltages, "voltages")
    if len(i) != len(v) or len(i) < 2 or max(i) == min(i):
        raise MeasureError("resistance: at least two distinct currents, one voltage each")
    r = float(np.polyfit(np.asarray(i), np.asarray(v), 1)[0])
    if r <= 0:
        raise MeasureError(f"resistance {r:.4g} ohm is not positive")
    return r


def ports(subckt):
    """The port names of a subcircuit's text, in order."""
    m = re.search(r"^\s*\.subckt\s+\S+\s+([^\n]*)", subckt, re.M | re.I)
    if not m:
        raise MeasureError("no .subckt line")
    return [p.lower() for p in m[1].split() if "=" not in p]


BIAS_CONTROLS = ("top", "bot")   # the bias block's preset controls (vdd level): tied low unless a deck sets them


def bias_line(name, bias_ports, conn):
    """An instance of bias, its nodes by port name (any port order). conn: {port: node}; every port of the
    block must be connected; a control port (top, bot) that the block lacks is left out, any other name
    that is not a port raises."""
    unknown = [p for p in conn if p not in bias_ports and p not in BIAS_CONTROLS]
    if unknown:
        raise MeasureError(f"bias has no port {', '.join(unknown)} (its ports: {' '.join(bias_ports)})")
    lacking = [p for p in bias_ports if p not in conn]
    if lacking:
        raise MeasureError(f"bias port {', '.join(lacking)} is not connected")
    return f"X{name} " + " ".join(conn[p] for p in bias_ports) + " bias"


_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def model_figures(stdout):
    """[(name, value)] of the model's 'name = number' lines, a leading 'model.' dropped; none raises."""
    out = []
    for line in stdout.splitlines():
        m = _FIGURE.match(line)
        if m:
            name = m[1][6:] if m[1].startswith("model.") else m[1]
            value = float(m[2])
            if not name or not math.isfinite(value):
                raise MeasureError(f"model figure line {line.strip()!r}")
            out.append((name, value))
        elif re.match(r"^\s*[A-Za-z_][\w.]*\s*=", line):
            raise MeasureError(f"model figure line without a finite number: {line.strip()!r}")
    if not out:
        raise MeasureError("the model printed no figure")
    return out


# ================================================================ the bench

_RUN_NOTE = re.compile(r"^(\S+\.sp): exit -?\d+, cpu ([0-9.]+) s, wall ")   # Bench.run's line for each deck


class ModelBench(Bench):
    """The run folder; records each deck's CPU and wall seconds, a run that fails too (Bench.run notes its
    CPU before it raises; decks run side by side have different names)."""

    def __init__(self, name):
        super().__init__(name)
        self.cpu, self.wall = {}, {}
        self._lock = threading.Lock()
        self._noted = {}

    def note(self, text):
        m = _RUN_NOTE.match(text)
        if m:
            with self._lock:
                self._noted[m[1]] = float(m[2])
        Bench.note(self, text)

    def run(self, path, want=(), stop=None):
        t0 = time.time()
        stem = Path(path).stem
        try:
            out = Bench.run(self, path, want, stop)
        except SimError:
            with self._lock:
                self.cpu[stem] = self.cpu.get(stem, 0.0) + self._noted.pop(Path(path).name, 0.0)
                self.wall[stem] = self.wall.get(stem, 0.0) + time.time() - t0
            raise
        with self._lock:
            self._noted.pop(Path(path).name, None)
            self.cpu[stem] = self.cpu.get(stem, 0.0) + out[2]
            self.wall[stem] = self.wall.get(stem, 0.0) + time.time() - t0
        return out


def ring_name(vreg, band):
    return f"ring_v{round(vreg * 100):03d}_b{band:02d}"


def ring_job(b, vreg, band):
    """Band `band` free-running at `vreg` (the plain deck ring_free.sp), its length and largest step from
    the ring bench's rough tuning model; on 'Timestep too small' once more with 0.7 x the step (the ring
    bench's rule)."""
    tstop, tmax = ring.deck_times(b.corner, [band], [vreg], ring.COUNT)
    name = ring_name(vreg, band)
    title = f"ring_free: band {band} at vreg {vreg:.2f} V ({b.name} bench, corner {b.corner})"

    def deck(step):
        params = {"band": band, "vreg": float(vreg), "tstop": float(tstop), "tmax": float(step)}
        return b.plain("ring_free", name, params, title)

    values, _, _ = on_smaller_steps([tmax, float(f"{tmax * 0.7:.3g}")],
                                    lambda k, step: b.run(deck(step), ["ta", "tb", "cycles"], tstop),
                                    lambda text: b.note(f"{name}: {text}"))
    if values["cycles"] != ring.COUNT:
        raise SimError(f"{name}: the deck counts {values['cycles']:g} cycles, the tuning model {ring.COUNT}")
    return {("ring", vreg, band): ring.frequency(values["ta"], values["tb"], ring.COUNT)}


# ---- the lock state: the injected edge, D and fb as the loop in lock sees them (design review M2, M5)

INJ_WAITS_PS = (44, 14, 0, -14)   # nominal waits of cycles 1-4 (the injected edge less the ring's natural
                                  # edge), the largest first: cycle 1 follows the capture, whose edge the
                                  # placement knows least well; the waits read back land within about 8 ps
                                  # of these (the ring's period in the deck against N f_ref)
INJ_COVER_PS = (3, 35)            # the waits read must reach below -3 ps and above 35 ps (else once more)
INJ_SKIP = 5                      # cycle 5 is the skip cycle (inj_en low: seli low, the ring's own edge)
INJ_TRIMS = {2: 0, 4: 31}         # the reference band's deck: trim codes of cycles 2 and 4 (trim_lsb_s,
                                  # trim_path_fb); 16 elsewhere
INJ_NS = (16, 10)                 # the tables' bands: those the band search keeps at these N, and the
                                  # fastest and slowest bands that have a lock state (0 and 31 where they do)
INJ_REF_N = 16                    # the band kept at this N carries the trim codes and the timeout
INJ_TREL = 0.3e-9                 # the divider's reset released and inj_en raised
INJ_CAPTURE = 0.05e-9             # r0 = trel + 2 T + this: the first window waits for it (the capture)
INJ_D_EST, INJ_MUX_SLOPE = 2e-12, 0.07   # placement only: D, and the mux delay's change per ps of wait
INJ_REFD = (0.25, 80e-12, 30e-12)  # spans only: ref -> refd ~ 0.25 T(band 16) + 80 ps, +- 30 ps
INJ_MUX = (40e-12, 80e-12)        # spans only: refd -> x1, least and most
INJ_GF = 60e9                     # the deck's sine over each cycle's edges: steps of about 0.13 / gf = 2.2 ps
INJ_GST = 60e9                    # and over the start
INJ_TMAX = {"tt": (6e-12, 4.2e-12), "ss": (6e-12, 4.2e-12), "ff": (3e-12, 2.1e-12)}
                                  # the largest step elsewhere, and once more on 'Timestep too small': at ff
                                  # 6 ps stopped so at ref's and refp's falls (refbuf's receiver and hold),
                                  # 4.2 ps at bands 0 and 6 at the refp edge of cycle 2; 3 ps ran
INJ_TIMEOUT_SPAN = 10e-9          # the reference band's deck runs this long past the window after the skip
INJ_WAIT_FIELDS = ("wait", "mux", "d", "skew", "shift")   # the tables a band's deck gives, by wait
INJ_KEY = {"wait": "inj_wait_s", "mux": "inj_mux_s", "d": "inj_d_s", "skew": "inj_skew_s", "shift": "inj_shift_s"}


def inj_keys(bands):
    """The parameter file's table keys for the tables' bands: inj_band, then per band its five lists."""
    return ("inj_band",) + tuple(f"{INJ_KEY[f]}_b{band:02d}" for band in bands for f in INJ_WAIT_FIELDS)


def kept_band(table, vpre, n, f_ref=F_REF, vregs=RING_VREGS):
    """The band the band search keeps at N: the slowest band that still runs N f_ref at vpre (ring table,
    ln f linear in vreg as the model reads it); 0 when none runs that fast."""
    fast = [band for band in range(BANDS)
            if math.exp(float(np.interp(vpre, vregs, np.log(measure.finite(table[band], "ring row"))))) >= n * f_ref]
    return max(fast) if fast else 0


def inj_bands(table, vpre):
    """The tables' bands: those the band search keeps at INJ_NS, and the fastest and the slowest band that
    have a lock state (lock_state: 0 and 31 where they run some N f_ref within the ring table); and the
    reference band (kept at INJ_REF_N)."""
    def has_lock(band):
        try:
            lock_state(list(RING_VREGS), table[band], vpre)
        except MeasureError:
            return False
        return True

    kept = {n: kept_band(table, vpre, n) for n in INJ_NS}
    ends = [next((b for b in order if has_lock(b)), None) for order in (range(BANDS), range(BANDS - 1, -1, -1))]
    if None in ends:
        raise MeasureError("lock decks: no band has a lock state within the ring table")
    return sorted(set(ends) | set(kept.values())), kept[INJ_REF_N]


def lock_vreg(vregs, freqs, f_target):
    """The vreg at which a band runs f_target: ln f as a cubic in vreg fitted to the ring table's points,
    solved by bisection within the table. None where the band does not reach f_target there."""
    v = np.asarray(measure.finite(vregs, "ring vregs"), float)
    f = np.asarray(measure.finite(freqs, "ring frequencies"), float)
    if v.size != f.size or v.size < 4 or np.any(np.diff(v) <= 0) or np.any(f <= 0):
        raise MeasureError("lock vreg: at least 4 rising vreg points, one positive frequency each")
    if not (_finite_number(f_target) and f_target > 0):
        raise MeasureError(f"lock vreg: target {f_target!r} is not a positive frequency")
    c = np.polyfit(v, np.log(f), 3)

    def g(x):
        return float(np.polyval(c, x)) - math.log(f_target)

    lo, hi = float(v[0]), float(v[-1])
    if g(lo) > 0 and g(hi) > 0 or g(lo) < 0 and g(hi) < 0:
        return None
    if g(lo) > g(hi):
        raise MeasureError("lock vreg: the band's frequency falls with vreg")
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if g(mid) < 0 else (lo, mid)
    return 0.5 * (lo + hi)


def lock_state(vregs, freqs, vpre, f_ref=F_REF):
    """(N, vreg): a band's lock state, the N at which the band search would keep it (the largest N f_ref it
    runs at vpre, within 10-16) and the vreg at which it runs N f_ref; where that vreg lies outside the ring
    table, the nearest N whose vreg lies inside."""
    f_pre = math.exp(float(np.interp(vpre, vregs, np.log(measure.finite(freqs, "ring row")))))
    n0 = min(16, max(10, int(math.floor(f_pre / f_ref + 1e-9))))
    for n in sorted(range(10, 17), key=lambda n: (abs(n - n0), n)):
        v = lock_vreg(vregs, freqs, n * f_ref)
        if v is not None:
            return n, v
    raise MeasureError(f"lock state: the band runs N f_ref (N = 10-16) nowhere in {vregs[0]}-{vregs[-1]} V")


def inj_plan(n, t16, trims=None, timeout=False, waits_ps=INJ_WAITS_PS, f_ref=F_REF):
    """The lock deck's parameters (benches/model_lock.sp) for a band whose lock state is N (the ring's
    period T = 1 / (N f_ref), the divider at N): the reference edges r0 (capture) ... r5 (skip cycle), each
    placed from the one before so that cycle k's injected edge lands about waits_ps[k - 1] after the ring's
    natural edge,
        r_k - r_(k-1) = N T + w_k + D + mux slope (w_(k-1) - w_k);
    the trim codes (trims: {cycle: 0 or 31}, 16 elsewhere: switched at ref's fall before the cycle and
    after it); the fine spans gK, from the earlier of 20 ps before the reference edge and 30 ps before
    the window can open, to 40 ps past the latest the half-period after the injected edge can end (ref ->
    refd estimated from t16, band 16's ring period at the deck's vreg); the start's span up to g0; the stop
    (timeout: INJ_TIMEOUT_SPAN past the window after the skip cycle). Returns (params, codes by cycle)."""
    trims = dict(trims or {})
    if not 10 <= n <= 16:
        raise MeasureError(f"inj plan: N = {n} is outside 10-16")
    if len(waits_ps) != INJ_SKIP - 1:
        raise MeasureError(f"inj plan: {len(waits_ps)} waits for {INJ_SKIP - 1} injecting cycles")
    if any(k not in range(1, INJ_SKIP) or c not in (0, 31) for k, c in trims.items()) or \
            len(set(trims.values())) != len(trims):
        raise MeasureError(f"inj plan: trims {trims}: cycles 1-{INJ_SKIP - 1}, codes 0 and 31 once each")
    if not (_finite_number(t16) and 0 < t16 < 1e-9):
        raise MeasureError(f"inj plan: band 16's period {t16!r} is not a ring period")
    per, t_ref = 1.0 / (n * f_ref), 1.0 / f_ref
    code = [trims.get(k, 16) for k in range(INJ_SKIP + 1)]
    w = [0.0] + [x * 1e-12 for x in waits_ps] + [0.0]   # the skip cycle's refd as at wait 0
    r = [INJ_TREL + 2 * per + INJ_CAPTURE]
    for k in range(1, INJ_SKIP + 1):
        r.append(r[-1] + n * per + w[k] + INJ_D_EST + (INJ_MUX_SLOPE * (w[k - 1] - w[k]) if k > 1 else 0.0))
    d_est = INJ_REFD[0] * t16 + INJ_REFD[1]
    starts, ends = [], []
    for k in range(INJ_SKIP + 1):
        inj_lo, inj_hi = r[k] + d_est - INJ_REFD[2] + INJ_MUX[0], r[k] + d_est + INJ_REFD[2] + INJ_MUX[1]
        starts.append(min(r[k] - 20e-12, inj_lo - max(w[k], 0.0) - 0.55 * per - 30e-12))
        ends.append(inj_hi + 0.55 * per + 40e-12)
    half = 0.5 / INJ_GF
    gst = math.floor((starts[0] - 5e-12) * 2 * INJ_GST) / (2 * INJ_GST)
    if gst <= INJ_TREL:
        raise MeasureError("inj plan: the capture's span starts before the divider's release")
    stop = ends[-1] + (n * per + INJ_TIMEOUT_SPAN if timeout else 0.0)
    params = {f"r{k}": r[k] for k in range(INJ_SKIP + 1)}
    params.update({f"g{k}": starts[k] for k in range(INJ_SKIP + 1)})
    params.update({f"gw{k}": math.ceil((ends[k] - starts[k]) / half) * half for k in range(INJ_SKIP + 1)})
    params.update({"gst": gst, "gf": INJ_GF, "gfst": INJ_GST, "tstop": round(stop * 1e12) * 1e-12,
                   "trel": INJ_TREL, "ndiv": n})
    far = stop + 1e-9
    for tag, want in (("z", 0), ("o", 31)):
        ks = [k for k, c in trims.items() if c == want]
        a, b = (r[ks[0] - 1] + t_ref / 2, r[ks[0]] + t_ref / 2) if ks else (far, far + 1e-9)
        params[f"t{tag}0"], params[f"t{tag}1"] = a, b
    return params, code


def after(times, t0, within=None):
    """The first of times after t0 (within `within` of it, if given), or None."""
    later = [t for t in times if t > t0]
    return later[0] if later and (within is None or later[0] - t0 <= within) else None


def before(times, t0):
    """The last of times before t0, or None."""
    earlier = [t for t in times if t < t0]
    return earlier[-1] if earlier else None


def inj_cycles(e, r, codes, ndiv, per):
    """The cycles of a lock deck from its edges (e: {signal: (rises, falls)}: x1 refd seli win fb at vreg/2,
    refp fbv at vdd/2), its reference edges r and trim codes: per injecting cycle 1..INJ_SKIP-1 the times of
    refd, the injected x1 edge, the window's opening x1 rise, refp, fb (the window's) and fbv (at the
    detector), the low half-period after the injected edge and refd's width; and the skip cycle's window
    opening, edge, fb, fbv and low half-period. Raises MeasureError where a cycle is not what the deck
    means: a reference edge that made no refd, or no x1 edge within half a period of refd (not injected), a
    window that did not open, seli not rising in an injecting window or rising in the skip cycle, other than
    ndiv ring periods between the edges, a missing refp, fb or x1 rise."""
    x1r, x1f = e["x1"]
    rdr, rdf = e["refd"]
    sr, wr = e["seli"][0], e["win"][0]
    rpr, fbr, fvr = e["refp"][0], e["fb"][0], e["fbv"][0]
    if len(r) != INJ_SKIP + 1 or len(codes) != INJ_SKIP + 1:
        raise MeasureError(f"lock deck: {len(r)} reference edges and {len(codes)} codes, not {INJ_SKIP + 1}")
    inj, cycles = [], []
    for k in range(INJ_SKIP):
        t_rd = after(rdr, r[k], 1e-9)
        if t_rd is None:
            raise MeasureError(f"lock deck, cycle {k}: refd did not rise within 1 ns of the reference edge")
        t_inj = after(x1f, t_rd, per / 2)
        if t_inj is None:
            raise MeasureError(f"lock deck, cycle {k}: no x1 edge within half a period of refd (not injected)")
        inj.append(t_inj)
        if k == 0:
            continue
        t_open = before(x1r, t_inj)
        if t_open is None or t_open <= inj[k - 1]:
            raise MeasureError(f"lock deck, cycle {k}: no x1 rise between the injected edges")
        if not any(t_open < t < t_inj for t in wr):
            raise MeasureError(f"lock deck, cycle {k}: the window did not open before the injected edge")
        if not any(t_open < t < t_inj for t in sr):
            raise MeasureError(f"lock deck, cycle {k}: seli did not rise in the injecting window")
        count = sum(1 for t in x1f if inj[k - 1] < t <= t_inj)
        if count != ndiv:
            raise MeasureError(f"lock deck, cycle {k}: {count} ring periods between injected edges, not {ndiv}")
        got = {"refp": after(rpr, r[k], 1e-9), "fb": after(fbr, t_open, per), "up": after(x1r, t_inj, per),
               "refd_fall": after(rdf, t_rd, 1e-9)}
        got["fbv"] = None if got["fb"] is None else after(fvr, got["fb"], per)
        if None in got.values():
            raise MeasureError(f"lock deck, cycle {k}: no " + ", ".join(n for n, t in got.items() if t is None))
        cycles.append({"k": k, "code": codes[k], "r": r[k], "refd": t_rd, "inj": t_inj, "open": t_open,
                       "refp": got["refp"], "fb": got["fb"], "fbv": got["fbv"], "low": got["up"] - t_inj,
                       "width": got["refd_fall"] - t_rd})
    w_skip = after(wr, inj[-1] + per)
    t_open = None if w_skip is None else before(x1r, w_skip)
    t_fall = None if t_open is None else after(x1f, t_open, per)
    if t_fall is None:
        raise MeasureError("lock deck, skip cycle: no window, or no x1 edge in it")
    if any(t_open < t < t_fall + per / 2 for t in sr):
        raise MeasureError("lock deck, skip cycle: seli rose (injection was not off)")
    count = sum(1 for t in x1f if inj[-1] < t <= t_fall)
    if count != ndiv:
        raise MeasureError(f"lock deck, skip cycle: {count} ring periods after the last injected edge, not {ndiv}")
    t_fb, t_up = after(fbr, t_open, per), after(x1r, t_fall, per)
    t_fbv = None if t_fb is None else after(fvr, t_fb, per)
    if None in (t_fb, t_fbv, t_up):
        raise MeasureError("lock deck, skip cycle: no fb, or no x1 rise after its edge")
    return cycles, {"open": t_open, "fall": t_fall, "fb": t_fb, "fbv": t_fbv, "low": t_up - t_fall}


def inj_figures(cycles, skip):
    """One band's lock-state tables from its deck's cycles (inj_cycles). The natural edge of an injecting
    cycle is its window's opening x1 rise plus the skip cycle's high half-period (the ring's own edge, the
    window open, seli low). By cycle, at the wait it read:
        wait  = t_inj - (t_open + high_skip)              (the model's e: +, the ring waited)
        mux   = t_inj - t_refd                            (refd -> x1)
        d     = low half-period after t_inj - the one after the skip cycle's edge   (D)
        shift = (t_fb - t_open) - (t_fb - t_open)_skip    (fb later in an injecting cycle than in a skip one)
        skew  = wait + t_fbv - t_refp - dr - df           (the injected edge against fb and refp as the
              detector sees them at trim 16: e + tau; dr, df: how much refd (ref -> refd) and fbv (fb -> fbv)
              were later in this cycle than in the trim-16 cycles, the trim code's part)
    by ascending wait. The trim: the trim codes 0 and 31 move either refd (trim_path_fb 0) or fbv
    (trim_path_fb 1) by 31 steps and the other by less than a step: lsb = that change / 31 (None without
    both codes). Also refd's mean width (trim-16 cycles) and the skip cycle's figures."""
    if not cycles:
        raise MeasureError("lock deck: no injecting cycle")
    high = skip["fall"] - skip["open"]
    fbd = skip["fb"] - skip["open"]
    c16 = [c for c in cycles if c["code"] == 16]
    if not c16:
        raise MeasureError("lock deck: no cycle at trim code 16")
    dr16 = sum(c["refd"] - c["r"] for c in c16) / len(c16)
    df16 = (sum(c["fbv"] - c["fb"] for c in c16) + skip["fbv"] - skip["fb"]) / (len(c16) + 1)
    rows = []
    for c in cycles:
        wait = c["inj"] - (c["open"] + high)
        dr, df = c["refd"] - c["r"] - dr16, c["fbv"] - c["fb"] - df16
        rows.append({"code": c["code"], "wait": wait, "mux": c["inj"] - c["refd"], "d": c["low"] - skip["low"],
                     "shift": (c["fb"] - c["open"]) - fbd, "skew": wait + c["fbv"] - c["refp"] - dr - df,
                     "dr": dr, "df": df, "p": c["refd"] - c["refp"], "width": c["width"]})
    lsb, path = None, None
    codes = {x["code"]: x for x in rows}
    if 0 in codes and 31 in codes:
        moved = {"refd": codes[31]["dr"] - codes[0]["dr"], "fb": codes[31]["df"] - codes[0]["df"]}
        big = max(moved, key=lambda k: abs(moved[k]))
        small = moved["fb" if big == "refd" else "refd"]
        if not (0.5e-12 < moved[big] / 31 < 3e-12) or abs(small) > abs(moved[big]) / 31:
            raise MeasureError(f"lock deck: codes 0 -> 31 moved refd {moved['refd'] * 1e12:+.2f} ps and fb "
                               f"{moved['fb'] * 1e12:+.2f} ps: not one of them by 31 trim steps")
        lsb, path = moved[big] / 31, int(big == "fb")
    rows.sort(key=lambda x: x["wait"])
    waits = [x["wait"] for x in rows]
    if any(b - a < 1e-12 for a, b in zip(waits, waits[1:])):
        raise MeasureError(f"lock deck: waits {[round(w * 1e12, 2) for w in waits]} ps are not 1 ps apart")
    out = {f: [x[f] for x in rows] for f in INJ_WAIT_FIELDS}
    out.update({"rows": rows, "lsb": lsb, "trim_path_fb": path, "high": high, "low": skip["low"],
                "f_skip": skip["fbv"] - skip["fall"], "width": sum(c["width"] for c in c16) / len(c16)})
    return out


def at_wait(waits, values, w):
    """values at wait w: linear between the two waits around it, held at the ends (the model's rule)."""
    ws, ys = measure.finite(waits, "waits"), measure.finite(values, "values")
    if len(ws) != len(ys) or len(ws) < 2 or any(b <= a for a, b in zip(ws, ws[1:])):
        raise MeasureError("at wait: one value a wait, at least two waits, rising")
    return float(np.interp(w, ws, ys))


def at_band(tables, field, band, w):
    """A table's value at a band and wait: at the wait in each table band (at_wait), then linear between
    the two table bands around the band, held at the ends (the model's rule). tables: {band: figures}."""
    bands = sorted(tables)
    if len(bands) < 2:
        raise MeasureError("at band: tables of two bands at least")
    vals = [at_wait(tables[b]["wait"], tables[b][field], w) for b in bands]
    return float(np.interp(band, bands, vals))


def inj_timeout(e, skip, per):
    """The window after the skip cycle, with no reference: how long it stays open (the timeout), and
    whether the ring runs on after it (two x1 rises at least): (timeout, restart_ok)."""
    wr, wf = e["win"]
    w_open = after(wr, skip["fall"] + per)
    if w_open is None:
        raise MeasureError("lock deck: no window after the skip cycle (the timeout)")
    close = after(wf, w_open)
    if close is None:
        raise MeasureError("lock deck: the window after the skip cycle never closed (no timeout)")
    return close - w_open, sum(1 for t in e["x1"][0] if t > close) >= 2


_ITER = re.compile(r"^\s*Total iterations\s*=\s*(\d+)\s*$", re.M)


def inj_edges(path, vreg, vdd):
    """{signal: (rises, falls)} of a lock deck's waveforms: x1 x3 refd seli win fb at vreg/2, refp fbv at vdd/2."""
    w = skew.read_wrdata(path)
    t = w["time"]
    out = {s: window.crossings(t, w[s], vreg / 2) for s in ("x1", "x3", "refd", "seli", "win", "fb")}
    out.update({s: window.crossings(t, w[s], vdd / 2) for s in ("refp", "fbv")})
    return out


def wait_offset(waits_read, waits_ps=INJ_WAITS_PS, cover=INJ_COVER_PS):
    """How far (ps) the waits a deck read lie from the ones its plan set (the ring's period in the deck
    against N f_ref moves them all alike: the mean), where they miss the span the tables must hold (the
    least below -cover[0] ps, the most above cover[1] ps); 0.0 where they hold it. waits_read: by cycle."""
    got = [w * 1e12 for w in measure.finite(waits_read, "waits read")]
    if len(got) != len(waits_ps):
        raise MeasureError(f"wait offset: {len(got)} waits read for {len(waits_ps)} set")
    if min(got) <= -cover[0] and max(got) >= cover[1]:
        return 0.0
    return sum(g - w for g, w in zip(got, waits_ps)) / len(got)


def inj_job(b, band, table, vpre, ref):
    """One band's lock deck (benches/model_lock.sp) at its lock state; ref: the reference band's (trim
    codes, timeout). Where the waits it read miss the span the tables must hold (wait_offset), once more
    with every wait set that much the other way. Returns {("inj", band): figures}."""
    vregs = list(RING_VREGS)
    n, vreg = lock_state(vregs, table[band], vpre)
    t16 = 1.0 / math.exp(float(np.interp(vreg, vregs, np.log(table[16]))))
    name = f"lock_b{band:02d}"
    title = f"model_lock: band {band} at its lock state (N = {n}, vreg {vreg:.4f} V) ({b.name} bench, corner {b.corner})"
    if b.corner not in INJ_TMAX:
        raise SimError(f"{name}: no largest step for corner {b.corner}")
    per = 1.0 / (n * F_REF)
    waits = INJ_WAITS_PS
    for round_ in range(2):
        params, codes = inj_plan(n, t16, trims=INJ_TRIMS if ref else None, timeout=ref, waits_ps=waits)
        params.update({"band": band, "vreg": round(vreg, 6)})

        def attempt(k, step):
            return b.run(b.plain("model_lock", name, dict(params, tmax=step), title), stop=params["tstop"])

        _, log, cpu = on_smaller_steps(list(INJ_TMAX[b.corner]), attempt, lambda text: b.note(f"{name}: {text}"))
        iters = _ITER.findall(log)
        e = inj_edges(b.folder / name / "lock.txt", vreg, b.params["vdd"])
        cycles, skip = inj_cycles(e, [params[f"r{k}"] for k in range(INJ_SKIP + 1)], codes, params["ndiv"], per)
        offset = wait_offset([c["inj"] - (c["open"] + skip["fall"] - skip["open"]) for c in cycles])
        if not offset or round_:
            break
        b.note(f"{name}: the waits read lie {offset:+.1f} ps from those set and miss {-INJ_COVER_PS[0]:g} .. "
               f"{INJ_COVER_PS[1]:g} ps: again with each set {-offset:+.1f} ps")
        waits = tuple(round(w - offset, 2) for w in INJ_WAITS_PS)
    fig = inj_figures(cycles, skip)
    fig.update({"band": band, "n": n, "vreg": vreg, "deck": name})
    if ref:
        fig["timeout"], fig["restart_ok"] = inj_timeout(e, skip, per)
    b.note(f"{name}: N = {n}, vreg {vreg:.4f} V, {iters[-1] if iters else '?'} Newton iterations, cpu {cpu:.1f} s; "
           + "; ".join(f"code {x['code']} wait {x['wait'] * 1e12:+.2f} mux {x['mux'] * 1e12:.2f} D {x['d'] * 1e12:+.3f} "
                       f"shift {x['shift'] * 1e12:+.3f} e+tau {x['skew'] * 1e12:+.3f} refd-refp {x['p'] * 1e12:+.2f} ps"
                       for x in fig["rows"])
           + f"; skip: high {fig['high'] * 1e12:.2f}, low {fig['low'] * 1e12:.2f}, fbv - edge "
           f"{fig['f_skip'] * 1e12:+.2f} ps"
           + (f"; trim step {fig['lsb'] * 1e12:.4f} ps on the {'fb' if fig['trim_path_fb'] else 'refd'} path"
              if fig["lsb"] is not None else "")
           + (f"; timeout {fig['timeout'] * 1e9:.4f} ns, ring runs on {fig['restart_ok']}" if ref else ""))
    return {("inj", band): fig}


def inj_values(tables, ref_band):
    """The parameter file's lock-state keys from the bands' figures: the tables, skew_e16_s, halfper_d_s and
    fb_shift16_s (the tables at band 16 and wait 0), the trim's step and path, refd's width and the timeout (the
    reference band's deck). Returns (values, sources)."""
    bands = sorted(tables)
    ref = tables.get(ref_band)
    if ref is None or ref.get("lsb") is None or "timeout" not in ref:
        raise MeasureError(f"lock decks: the reference band {ref_band} has no trim step or timeout")
    if not ref["restart_ok"]:
        raise MeasureError("lock decks: the ring did not run on after the window's timeout")
    for band in bands:
        if not tables[band]["wait"][0] <= 0 <= tables[band]["wait"][-1]:
            raise MeasureError(f"lock deck of band {band}: its waits do not hold the lock point (wait 0)")
    decks = ", ".join(tables[band]["deck"] for band in bands)
    values, sources = {"inj_band": bands}, {"inj_band": f"lock decks {decks} (the bands the band search keeps "
                                                        f"at N = {', '.join(map(str, INJ_NS))}, and the fastest and "
                                                        "slowest with a lock state)"}
    for band in bands:
        t = tables[band]
        for f in INJ_WAIT_FIELDS:
            key = f"{INJ_KEY[f]}_b{band:02d}"
            values[key] = t[f]
            sources[key] = f"lock deck {t['deck']} (N = {t['n']}, vreg {t['vreg']:.4f} V)"
    rd = tables[ref_band]["deck"]
    values.update({"skew_e16_s": at_band(tables, "skew", 16, 0.0), "halfper_d_s": at_band(tables, "d", 16, 0.0),
                   "fb_shift16_s": at_band(tables, "shift", 16, 0.0),
                   "trim_lsb_s": ref["lsb"], "trim_path_fb": ref["trim_path_fb"], "refd_width_s": ref["width"],
                   "win_timeout_s": ref["timeout"]})
    sources.update({"skew_e16_s": f"lock decks {decks} (e + tau at trim 16: the tables at band 16, wait 0)",
                    "halfper_d_s": f"lock decks {decks} (D: the tables at band 16, wait 0)",
                    "fb_shift16_s": f"lock decks {decks} (fb's shift: the tables at band 16, wait 0)",
                    "trim_lsb_s": f"lock deck {rd} (trim codes 0 and 31: (d(31) - d(0)) / 31)",
                    "trim_path_fb": f"lock deck {rd} (the edge that trim codes 0 and 31 moved: 1 fb, 0 refd)",
                    "refd_width_s": f"lock deck {rd} (refd high at vreg/2, mean of its trim-16 cycles)",
                    "win_timeout_s": f"lock deck {rd} (the window after its skip cycle, no reference)"})
    return values, sources


# ---- detector decks

def tau_grid(judged):
    """pfd.loop_body's grid for a charge deck: points every 1 ps around the judged cycle's rising edges to
    200 ps past the later one, as the detector bench's, and every 2 ps around the warm-up cycles' to
    EDGE_AFTER past them (without any there, a run stopped on 'Timestep too small' at node ibias); none at
    refp's fall (the detector bench's: 1 ps, 200 ps, at both of refp's edges of every cycle). At tt the
    lock point moved by -0.004 ps; at ss, points to 100 ps past the judged edges moved the charge by up to
    0.04 fC (1.5 ps), to 200 ps by 0.00001 fC."""
    return {"judged": [judged], "fall": False, "after": pfd.GRID_AFTER, "spacing": 1e-12, "warm": 2e-12,
            "warm_after": EDGE_AFTER}


READ_GRID = {"fall": True, "after": EDGE_AFTER, "spacing": 2e-12}
"""pfd.loop_body's grid for the sign decks (a logic level read, not a charge): points every 2 ps around each
cycle's rising edges and refp's fall, to EDGE_AFTER past them. At tt the sign flop's zero stayed in
4.80..4.85 ps (readings every 0.05 ps with the detector bench's grid and this one). Without the points at
refp's fall (whose clear pulse sets the flop's state for the next cycle), 4.25 ps read 0 at ff where the
detector bench's grid read 1, whether the points around the rising edges ended 100 or 200 ps past them."""

WIDE_GRID = {"fall": False, "after": pfd.GRID_AFTER, "spacing": 2e-12}
"""The wide decks' grid: points every 2 ps around each cycle's rising edges to 200 ps past the later one, none
at refp's fall (to 100 ps, an ss wide deck stopped on 'Timestep too small' at ibias 119 ps past an edge);
wide's thresholds at tt, ss and ff as with the detector bench's grid."""


def detector_run(b, deck, grid):
    """Run a detector deck written by deck(grid); one that stops on 'Timestep too small' runs again with the
    detector bench's own grid (None). Returns Bench.run's (values, log, cpu)."""
    path, want, stop = deck(grid)
    try:
        return b.run(path, want, stop)
    except SimError as err:
        if not step_collapsed(err):
            raise
        b.note(f"{path.name}: {err}; again with the detector bench's time points")
    path, want, stop = deck(None)
    return b.run(path, want, stop)


def tau_deck(b, code, tau_ps, n, grid=None):
    """The detector bench's charge deck (three cycles at one offset, the third judged), with the up and
    dn edges of the judged cycle measured too; grid: pfd.loop_body's."""
    vdd = b.params["vdd"]
    taus = [tau_ps * 1e-12] * pfd.TAU_CYCLES
    k = pfd.TAU_CYCLES - 1
    t = pfd.cycle_t(k)
    stop = t + pfd.T_REF - 0.9e-9
    meas, want = [pfd.charge_meas("q_net", k)], ["q_net"]
    for node in ("up", "dn"):
        meas += [f"meas tran {node}r when v({node})={vdd / 2:.5f} rise=1 td={t - 1e-9:.6g}",
                 f"meas tran {node}f when v({node})={vdd / 2:.5f} fall=1 td={t - 1e-9:.6g}"]
        want += [f"{node}r", f"{node}f"]
    body = (pfd.loop_body(vdd, taus, code, grid) + f".tran 0.1p {stop:.6g} 0 {pfd.MAXSTEP}\n"
            ".control\nrun\n" + "\n".join(meas) + "\n" + pfd.prints(want) + END_MARK + "\n.endc\n")
    title = f"pfd: pump charge per cycle at fb - refp = {tau_ps:+.3f} ps, lt {code}"
    return b.deck(f"tau_lt{code:02d}_{n}", body, title), want, stop


def tau_run(b, code, tau_ps, n):
    v, _, cpu = detector_run(b, lambda grid: tau_deck(b, code, tau_ps, n, grid), tau_grid(pfd.TAU_CYCLES - 1))
    b.note(f"lt {code}: tau {tau_ps:+.3f} ps -> charge {v['q_net'] * 1e15:+.5f} fC ({cpu:.0f} s cpu)")
    return v


def lock_job(b):
    runs = []

    def charge(tau_ps):
        v = tau_run(b, LT_MID, tau_ps, len(runs))
        runs.append(v)
        return v["q_net"] * 1e15

    tau16, seen = pfd.secant(charge, -END_SPAN_PS, END_SPAN_PS, pfd.SECANT_TOL_PS, pfd.SECANT_MAXIT)
    last = runs[-1]
    trst = overlap_width(last["upr"], last["upf"], last["dnr"], last["dnf"])
    b.note(f"lt 16: tau0 {tau16:+.3f} ps after {len(seen)} runs; reset overlap {trst * 1e12:.3f} ps at "
           f"{seen[-1][0]:+.3f} ps (up {(last['upf'] - last['upr']) * 1e12:.2f} ps, dn "
           f"{(last['dnf'] - last['dnr']) * 1e12:.2f} ps)")
    # the end codes: one run at the guess, then the zero along lt 16's chord slope (the charge's slope over
    # +-4 ps, which the end codes share to 2 % in the detector bench's tt run; nearer the zero the charge
    # is steeper, so a step of 0.36 ps along it landed 0.08 ps off at tt); a second run, and the line
    # through the two, where that step is longer than END_STEP_PS
    chord = (seen[1][1] - seen[0][1]) / (seen[1][0] - seen[0][0])
    ends = {}
    for code in LT_ENDS:
        x0 = tau16 + LSB_GUESS_PS * (code - LT_MID)
        q0 = tau_run(b, code, x0, 0)["q_net"] * 1e15
        x1 = linear_zero(x0, q0, x0 + 1.0, q0 + chord)
        if abs(x1 - x0) > END_STEP_PS:
            q1 = tau_run(b, code, x1, 1)["q_net"] * 1e15
            x1 = linear_zero(x0, q0, x1, q1)
        ends[code] = x1
        b.note(f"lt {code}: tau0 {ends[code]:+.3f} ps (from {x0:+.3f} ps along the slope {chord * 1e3:.2f} uA)")
    lsb = (ends[31] - ends[0]) / 31
    if lsb <= 0:
        raise SimError(f"lt 31's lock point {ends[31]:+.3f} ps is not after lt 0's {ends[0]:+.3f} ps")
    n16 = len(seen)
    return {"pfd_tau0_s": (tau16 * 1e-12, f"detector decks tau_lt16_0..{n16 - 1} (secant on the net charge)"),
            "pfd_trst_s": (trst, f"detector deck tau_lt16_{n16 - 1} (up and dn both high)"),
            "pfd_lt_lsb_s": (lsb * 1e-12, "detector decks tau_lt00_*, tau_lt31_* (lock points at lt 0 and 31 "
                                          "along lt 16's charge slope)")}


def sign_readings(b, taus, name, warm):
    v, _, _ = detector_run(b, lambda grid: pfd.sign_deck(b, taus, name, grid, warm), READ_GRID)
    return [pfd.logic_level(v[f"sign_{k}"], b.params["vdd"]) for k in range(1, len(taus) + 1)]


def sign_search(reader, note, after=1):
    """The offset (ps) at which sign goes from 1 (fb early) to 0, read after a cycle that read `after`: a
    grid of SIGN_STEPS_PS[0] over SIGN_RANGE_PS, then each finer step inside the last step where sign
    changed, one deck a level; every reading so far must be 1s then 0s in the order of the offsets. The
    offsets of a deck run up (after a 1: each reading up to the change follows a 1) or down (after a 0).
    Returns the middle of the last step. reader(taus_ps in the deck's order, deck name)."""
    if after not in (0, 1):
        raise ValueError(f"after = {after!r}: 0 or 1")
    lo_end, hi_end = SIGN_RANGE_PS
    seen = {}
    new = [lo_end + SIGN_STEPS_PS[0] * i for i in range(int(round((hi_end - lo_end) / SIGN_STEPS_PS[0])) + 1)]
    for level, step in enumerate(SIGN_STEPS_PS):
        if level:
            lo, hi = pfd.sign_edge(sorted(seen), [seen[t] for t in sorted(seen)])
            new = [round(lo + step * i, 6) for i in range(1, int(round((hi - lo) / step)))]
        order = new if after else new[::-1]
        seen.update(zip(order, reader(order, f"sign{'' if after else '0'}_{level + 1}")))
    offs = sorted(seen)
    lo, hi = pfd.sign_edge(offs, [seen[t] for t in offs])
    note(f"sign after a {after}: " + ", ".join(f"{t:g}:{seen[t]}" for t in offs)
         + f" ps: changes in {lo:+.2f}..{hi:+.2f} ps")
    return 0.5 * (lo + hi)


def sign_job(b):
    """The sign flop's decision point after a cycle that read 1 (a warm-up SIGN_WARM_PS early, offsets
    rising) and after one that read 0 (a warm-up SIGN_WARM_PS late, offsets falling)."""
    one = sign_search(lambda taus, name: sign_readings(b, taus, name, -SIGN_WARM_PS), b.note, after=1)
    zero = sign_search(lambda taus, name: sign_readings(b, taus, name, SIGN_WARM_PS), b.note, after=0)
    return {"pfd_sign_zero_s": (one * 1e-12, "detector decks sign_1..3 (lt 16, offsets rising after a 1)"),
            "pfd_sign_zero_after0_s": (zero * 1e-12, "detector decks sign0_1..3 (lt 16, offsets falling after a 0)")}


def sign_history_ps(values):
    """The sign flop's history: its decision point after a 1 less after a 0 (ps); the budget's sign
    repeatability is 0.5 ps (the architecture plan, Budgets, static error)."""
    one, zero = values["pfd_sign_zero_s"], values["pfd_sign_zero_after0_s"]
    measure.finite([one, zero], "sign decision points")
    return (one - zero) * 1e12


def wide_deck(b, taus_ps, name, grid=None):
    """The detector bench's deck: one warm-up cycle at 0, then one cycle at each offset; wide read 100 ps
    before refp falls (where sign is read too); grid: pfd.loop_body's."""
    vdd = b.params["vdd"]
    taus = [0.0] + list(taus_ps)
    meas, want = [], []
    for k in range(1, len(taus)):
        meas.append(f"meas tran wide_{k} find v(wide) at={pfd.cycle_t(k) + pfd.T_REF / 2 - pfd.READ_BEFORE:.6g}")
        want.append(f"wide_{k}")
    stop = pfd.cycle_t(len(taus) - 1) + pfd.T_REF / 2
    body = (pfd.loop_body(vdd, [t * 1e-12 for t in taus], LT_MID, grid)
            + f".tran 0.1p {stop:.6g} 0 {pfd.MAXSTEP}\n.control\nrun\n" + "\n".join(meas) + "\n"
            + pfd.prints(want) + END_MARK + "\n.endc\n")
    title = f"pfd: wide at fb - refp = {', '.join(f'{t:+.0f}' for t in taus_ps)} ps"
    return b.deck(name, body, title), want, stop


def wide_readings(b, taus, name):
    v, _, _ = detector_run(b, lambda grid: wide_deck(b, taus, name, grid), WIDE_GRID)
    return [pfd.logic_level(v[f"wide_{k}"], b.params["vdd"]) for k in range(1, len(taus) + 1)]


def wide_search(reader, note):
    """Least |offset| at which wide reads 1 on each side, fb late (+: up is the long pulse) and early (-:
    dn): a grid of WIDE_STEPS_PS[0] over WIDE_RANGE_PS, then each finer step inside the last step where
    wide changed; both sides in one deck a level. A side whose last 0 is at or past the other side's first
    1 is refined no further (its threshold is the larger). Every reading of a side so far must be 0s then 1s.
    reader(taus_ps, deck name) -> readings; note(text) logs. Returns the lesser side's first 1 (ps)."""
    lo_end, hi_end = WIDE_RANGE_PS
    step0 = WIDE_STEPS_PS[0]
    grid = [lo_end + step0 * i for i in range(int(round((hi_end - lo_end) / step0)) + 1)]
    seen = {1: {}, -1: {}}
    new = {1: grid, -1: grid}
    for level, step in enumerate(WIDE_STEPS_PS):
        if level:
            steps = {s: wide_threshold(sorted(seen[s]), [seen[s][t] for t in sorted(seen[s])]) for s in (1, -1)}
            for s in (1, -1):
                lo, hi = steps[s]
                # a side whose last 0 is at or past the other side's first 1 cannot hold the lesser threshold
                beaten = lo >= steps[-s][1]
                new[s] = [] if beaten else [round(lo + step * i, 6) for i in range(1, int(round((hi - lo) / step)))]
        taus = sorted((s * t for s in (1, -1) for t in new[s]), key=lambda t: (abs(t), -t))
        if not taus:
            continue
        for tau, r in zip(taus, reader(taus, f"wide_{level + 1}")):
            seen[1 if tau > 0 else -1][abs(tau)] = r
    first, last0 = {}, {}
    for s in (1, -1):
        offs = sorted(seen[s])
        readings = [seen[s][t] for t in offs]
        last0[s], first[s] = wide_threshold(offs, readings)
        note(f"wide, fb {'late' if s > 0 else 'early'}: " + ", ".join(f"{t:g}:{r}" for t, r in zip(offs, readings))
             + f" ps: 1 from {first[s]:g} ps"
             + (" (not refined: past the other side)" if first[s] - last0[s] > WIDE_STEPS_PS[-1] + 1e-9 else ""))
    for s in (1, -1):
        if first[s] - last0[s] > WIDE_STEPS_PS[-1] + 1e-9 and last0[s] < first[-s]:
            raise MeasureError(f"wide search: a side left at {last0[s]:g}..{first[s]:g} ps could hold the lesser "
                               "threshold")
    return min(first.values())


def wide_job(b):
    tau = wide_search(lambda taus, name: wide_readings(b, taus, name), b.note)
    return {"wide_tau": tau * 1e-12}


def pump_deck(b, bias_ports):
    """The detector bench's pump deck cut to vcp 0.40 V: pump 'b' on the bias block's ibcp, pump 'i' on
    the bench's ideal 20 uA; each gets a 200 ps pulse of up alone, then of dn alone."""
    vdd = b.params["vdd"]
    t_up, t_dn, stop = 3e-9, 8e-9, 13e-9
    e, w = pfd.EDGE, pfd.PUMP_W

    def pulse(t0, active):
        hi, lo = (vdd, 0.0) if active else (0.0, vdd)
        return pfd.pwl([(0.0, lo), (t0, lo), (t0 + e, hi), (t0 + e + w, hi), (t0 + 2 * e + w, lo)])

    conn = {"vdd": "vdd", "vss": "0", "top": "0", "bot": "0", "ibcp": "ib_b", "ibldo": "ibl", "vpre": "vp"}
    lines = ["Vdd vdd 0 {vdd}", f"Vup_s ups 0 {pulse(t_up, True)}", f"Vupb_s upbs 0 {pulse(t_up, False)}",
             f"Vdn_s dns 0 {pulse(t_dn, True)}", f"Vdnb_s dnbs 0 {pulse(t_dn, False)}", "Ven en 0 {vdd}",
             "* the bias block (presets low), its ibldo into the regulator's diode",
             bias_line("bias", bias_ports, conn),
             f"Nld ibl ibl 0 0 {LDO_DIODE}", "Ib_i vdd ib_i 20u"]
    meas, want = [], []
    for tag in ("b", "i"):
        lines += [f"* pump {tag}: vcp held at 0.40 V",
                  f"Rup_{tag} ups up_{tag} {pfd.R_SRC}", f"Rupb_{tag} upbs upb_{tag} {pfd.R_SRC}",
                  f"Rdn_{tag} dns dn_{tag} {pfd.R_SRC}", f"Rdnb_{tag} dnbs dnb_{tag} {pfd.R_SRC}",
                  f"X_{tag} vdd 0 up_{tag} upb_{tag} dn_{tag} dnb_{tag} en ib_{tag} vcp_{tag} cp",
                  f"Vcp_{tag} vcp_{tag} 0 0.400"]
        for q, t0 in (("qu", t_up), ("qd", t_dn)):
            meas.append(f"meas tran {q}_{tag} integ i(Vcp_{tag}) from={t0 - 0.5e-9:.6g} to={t0 + 4.5e-9:.6g}")
            want.append(f"{q}_{tag}")
    body = ("\n".join(lines) + f"\n.tran 0.1p {stop:.6g} 0 {PUMP_TMAX}\n.control\nrun\n" + "\n".join(meas)
            + "\n" + pfd.prints(want) + END_MARK + "\n.endc\n")
    return b.deck("pump", body, "model: pump currents at vcp 0.40 V (bias block and ideal 20 uA)"), want, stop


def pump_job(b, bias_ports):
    path, want, stop = pump_deck(b, bias_ports)
    v, _, _ = b.run(path, want, stop)
    cur = {}
    for tag in ("b", "i"):
        cur[tag] = (v[f"qu_{tag}"] / pfd.PUMP_W, -v[f"qd_{tag}"] / pfd.PUMP_W)
        b.note(f"pump on {'the bias block' if tag == 'b' else 'ideal 20 uA'}: up {cur[tag][0] * 1e6:.3f} uA, "
               f"dn {cur[tag][1] * 1e6:.3f} uA at vcp 0.40 V")
    up, dn = cur["b"]
    if not (up > 0 and dn > 0):
        raise SimError(f"pump: up {up:.4g} A and dn {dn:.4g} A must both be positive (up into vcp, dn out)")
    src = "pump deck (vcp 0.40 V, biased by the bias block; charge of a 200 ps pulse)"
    return {"icp_up_a": (up, src), "icp_dn_a": (dn, src)}


def filter_job(b):
    path, want, stop = pfd.filter_deck(b, FILTER_TMAX)
    v, _, _ = b.run(path, want, stop)
    caps = {t: pfd.cap_by_charge(v[f"q_{t}"], v[f"v1_{t}"] - v[f"v0_{t}"]) for t in ("n", "c")}
    b.note(f"filter: C {caps['n'] * 1e12:.4f} pF with cal low, {caps['c'] * 1e12:.4f} pF with cal high")
    return {"filter_c": caps}


def rsw_job(b):
    lines = ["Vdd vdd 0 {vdd}", "Vcp vcp 0 0.4", "Vpre vpre 0 0.4", "Vpreset preset 0 0", "Vcal cal 0 0",
             "Xlf vdd 0 vcp vctrl preset vpre cal lf",
             "* +-1 uA into C1b's bottom plate (the switch's drain), an internal node of lf",
             "Isw 0 xlf.c1bb dc 0",
             ".control", "dc Isw -1u 1u 1u"]  # RSW_CURRENTS
    want = []
    for k in range(3):
        lines += [f"let v{k} = v(xlf.c1bb)[{k}]", f'echo "v{k} = $&v{k}"']
        want.append(f"v{k}")
    lines += [".endc"]
    path = b.deck("lf_rsw", "\n".join(lines), "model: on-resistance of C1b's switch (cal low, preset low)")
    v, _, _ = b.run(path, want)
    r = slope_resistance(list(RSW_CURRENTS), [v[f"v{k}"] for k in range(3)])
    b.note(f"lf_rsw: {r:.2f} ohm")
    return {"lf_rsw_ohm": (r, "deck lf_rsw (dc sweep of +-1 uA into C1b's switch, cal low)")}


def bias_deck(b, bias_ports, presets):
    """The bias block at DC, one copy a preset (vpre: controls low; vtop: top high; vbot: bot high), each
    with its current outputs into the pump's and the regulator's diodes (as the ring bench's bias deck)."""
    lines = ["Vdd vdd 0 {vdd}"]
    for tag in presets:
        conn = {"vdd": "vdd", "vss": "0", "top": "0", "bot": "0", "ibcp": f"cp_{tag}", "ibldo": f"ib_{tag}",
                "vpre": f"vp_{tag}"}
        if tag != "vpre":
            conn[tag[1:]] = "vdd"
        lines += [bias_line(f"b_{tag}", bias_ports, conn), f"Ncp_{tag} cp_{tag} cp_{tag} 0 0 {CP_DIODE}",
                  f"Nld_{tag} ib_{tag} ib_{tag} 0 0 {LDO_DIODE}"]
    lines += [".control", "op"] + [f'let {t} = v(vp_{t})\necho "{t} = $&{t}"' for t in presets] + [".endc"]
    return b.deck("bias", "\n".join(lines), f"model: bias block at DC, the presets {', '.join(presets)}")


def bias_job(b, bias_ports):
    """vpre_v, and vtop_v and vbot_v for the controls the block has; a missing control is an error."""
    presets = ["vpre"] + [f"v{c}" for c in BIAS_CONTROLS if c in bias_ports]
    path = bias_deck(b, bias_ports, presets)
    v, _, _ = b.run(path, presets)
    b.note("bias: " + ", ".join(f"{t} {v[t]:.5f} V" for t in presets))
    what = {"vpre": "controls low", "vtop": "top high", "vbot": "bot high"}
    out = {f"{t}_v": (v[t], f"deck bias (operating point, {what[t]})") for t in presets}
    lacking = [c for c in BIAS_CONTROLS if c not in bias_ports]
    if lacking:
        out["errors"] = [f"bias has no port {c} (its ports: {' '.join(bias_ports)}): v{c}_v is not measured"
                         for c in lacking]
    return out


def ldo_deck(b, bias_ports, brk_text):
    """The regulator bench's three copies (a: vref ac; b: vdd ac; c: loop break) at vref 0.40 V and LDO_LOAD."""
    vref, r = VREG_MID, VREG_MID / LDO_LOAD
    lines = ["* loop-break copy of the regulator (sense device's gate on port fb)", brk_text, ""]
    for s in "abc":
        lines += [f"* copy {s}: vref {vref} V, load {LDO_LOAD * 1e3:.2f} mA",
                  f"Vdd_{s} vdd_{s} 0 {{vdd}}" + (" ac 1" if s == "b" else ""),
                  f"Vr_{s} vr_{s} 0 {vref}" + (" ac 1" if s == "a" else ""),
                  bias_line(f"b_{s}", bias_ports, {"vdd": f"vdd_{s}", "vss": "0", "top": "0", "bot": "0",
                                                   "ibcp": f"cp_{s}", "ibldo": f"ib_{s}", "vpre": f"vp_{s}"}),
                  f"Ncp_{s} cp_{s} cp_{s} 0 0 {CP_DIODE}",
                  f"Rl_{s} vreg_{s} 0 {r:.6g}"]
        if s == "c":
            lines += [f"X_{s} fb_{s} vdd_{s} 0 vr_{s} vreg_{s} ib_{s} ldo_brk",
                      f"Lb_{s} vreg_{s} fb_{s} 1k", f"Cb_{s} fb_{s} inj_{s} 1k", f"Vi_{s} inj_{s} 0 0 ac 1"]
        else:
            lines += [f"X_{s} vdd_{s} 0 vr_{s} vreg_{s} ib_{s} ldo"]
    lets = []
    for s in "abc":
        lets += [f"let re_{s} = real(v(vreg_{s}))", f"let im_{s} = imag(v(vreg_{s}))"]
    lets += ["let rf_c = real(v(fb_c))", "let if_c = imag(v(fb_c))"]
    names = " ".join(w.split()[1] for w in lets)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              "let offset = v(vreg_a) - v(vr_a)", 'echo "offset = $&offset"',
              "ac dec 40 10k 10g"] + lets + [f"wrdata ac.txt {names}", ".endc"]
    return b.deck("ldo_ac", "\n".join(lines), "model: regulator ac at vref 0.40 V, 0.5 mA")


def ldo_job(b, bias_ports):
    text = ldo.subckt_text(b.cells, "ldo")
    if text is None:
        raise SimError(f"no subcircuit ldo in {b.cells}")
    path = ldo_deck(b, bias_ports, ldo.break_loop(text))
    v, _, _ = b.run(path, ["offset"])
    t = ldo.read_table(path.parent / "ac.txt")
    f = t["frequency"]
    try:
        bw = ldo.bandwidth_hz(f, t["re_a"] + 1j * t["im_a"])
        fc, pm = ldo.phase_margin(f, -(t["re_c"] + 1j * t["im_c"]) / (t["rf_c"] + 1j * t["if_c"]))
        ps = ldo.psrr_db(f, t["re_b"] + 1j * t["im_b"])
        ps_lf = ldo.psrr_db(f, t["re_b"] + 1j * t["im_b"], LDO_F_LF)
    except ValueError as err:
        raise MeasureError(f"ldo_ac: {err}") from None
    b.note(f"ldo at vref 0.40 V, {LDO_LOAD * 1e3:.2f} mA: bw {bw / 1e6:.2f} MHz, crossover {fc / 1e6:.2f} MHz, "
           f"pm {pm:.2f} deg, psrr {ps:.2f} dB (1 MHz: {ps_lf:.2f} dB), offset {v['offset'] * 1e3:+.3f} mV")
    src = f"deck ldo_ac (vref 0.40 V, {LDO_LOAD * 1e3:.1f} mA load"
    return {"ldo_bw_hz": (bw, src + ", vref -> vreg closed loop, -3 dB)"),
            "ldo_pm_deg": (pm, src + ", loop break)"),
            "ldo_psrr_db_100m": (ps, src + ", vdd -> vreg at 100 MHz)"),
            "ldo_psrr_db_lf": (ps_lf, src + ", vdd -> vreg at 1 MHz)"),
            "ldo_offset_v": (v["offset"], src + ", operating point)")}


def netlist_job(b):
    text = ldo.subckt_text(b.cells, "lf")
    if text is None:
        raise SimError(f"no subcircuit lf in {b.cells}")
    rs = between(text, "R", "vcp", "vctrl", b.params)
    cs = between(text, "C", "vctrl", "vss", b.params)
    if len(rs) != 1:
        raise MeasureError(f"lf: {len(rs)} resistors between vcp and vctrl, one expected")
    name, r = next(iter(rs.items()))
    c2 = sum(cs.values())
    b.note(f"lf netlist at the corner: {name} {r:.2f} ohm; vctrl-vss " +
           ", ".join(f"{k} {v * 1e15:.3f} fF" for k, v in cs.items()))
    return {"lf_r_ohm": (r, f"netlist lf {name} x rscale"),
            "lf_c2_f": (c2, f"netlist lf {' + '.join(cs)} x cscale, wire")}


def ring_values(results, order):
    """The ring table's keys from the ring decks' results: (values, sources, {band: [f at each vreg point]}
    or None, errors)."""
    values, sources, errors = {}, {}, []
    f = {band: [results.get(("ring", v, band)) for v in RING_VREGS] for band in RING_BANDS}
    if not all(results.get(("ring", v, band)) is not None for v, band in order):
        return values, sources, None, errors
    try:
        full, filled = share_fill(f)
        table, measured = band_table(full)
    except MeasureError as err:
        return values, sources, None, [f"ring table: {err}"]
    values["ring_vreg_v"] = list(RING_VREGS)
    sources["ring_vreg_v"] = "ring decks ring_vVVV_bBB (the vreg grid)"
    names = ", ".join(f"b{band:02d}" for band in measured)
    for band in range(BANDS):
        values[f"ring_f_hz_b{band:02d}"] = table[band]
        decks = ("ring_v030..v050" if band not in filled else
                 ", ".join(f"ring_v{round(v * 100):03d}" for i, v in enumerate(RING_VREGS) if i not in filled[band]))
        sources[f"ring_f_hz_b{band:02d}"] = (
            f"ring decks {decks}_b{band:02d} (ring_free.sp: free-running, div, win, outbuf loads)"
            + ("" if band not in filled else ", between them its share of band 16's added period")
            if band in measured else
            f"interpolated from ring decks of {names} (a period per bit, the all-ones band correcting the sum)")
    return values, sources, table, errors


def measure_blocks(b, workers):
    """Every deck of the keys but noise, side by side: first the ring decks and the bias block (the lock
    decks take their lock states from them), then the lock decks (the longest first) and the rest.
    Returns (values, sources, errors)."""
    ring.check_blocks(b)
    bias_text = ldo.subckt_text(b.cells, "bias")
    if bias_text is None:
        raise SimError(f"no subcircuit bias in {b.cells}")
    bias_ports = ports(bias_text)
    b.note(f"corner {b.corner}: {b.params}; bias ports {' '.join(bias_ports)}; {workers} workers")
    jobs = [(lock_job, (b,)), (sign_job, (b,)), (wide_job, (b,)), (pump_job, (b, bias_ports)), (filter_job, (b,)),
            (ldo_job, (b, bias_ports)), (rsw_job, (b,)), (netlist_job, (b,))]
    # the ring decks (bands 0 and 16 at every vreg point, the others at the two ends), the slowest first
    order = sorted(((v, band) for v in RING_VREGS for band in RING_BANDS if band in RING_FULL or v in RING_ENDS),
                   key=lambda vb: ring.model_f(b.corner, vb[1], vb[0]))
    first = [(ring_job, (b, v, band)) for v, band in order] + [(bias_job, (b, bias_ports))]
    results, errors = {}, []

    def guarded(fn, args):
        try:
            return fn(*args)
        except REFUSED + (ValueError, KeyError) as err:
            what = fn.__name__ + (f" vreg {args[1]} band {args[2]}" if fn is ring_job else
                                  f" band {args[1]}" if fn is inj_job else "")
            b.note(f"FAILED {what}: {err}")
            errors.append(f"{what}: {err}")
            return {}

    def run_all(js):
        with ThreadPoolExecutor(max(1, workers)) as pool:
            for out in pool.map(lambda j: guarded(*j), js):
                errors.extend(out.pop("errors", []))
                results.update(out)

    run_all(first)
    values, sources, table, errs = ring_values(results, order)
    errors.extend(errs)
    if table is not None:
        for i, v in enumerate(RING_VREGS):
            slow = [band for band in range(BANDS - 1) if table[band + 1][i] >= table[band][i]]
            if slow:
                b.note(f"vreg {v:.2f} V: bands {slow} are not faster than their next band")
    inj, ref_band = [], None
    if table is None or "vpre_v" not in results:
        errors.append("lock decks not run: no ring table or no vpre")
    else:
        vpre = results["vpre_v"][0]
        bands, ref_band = inj_bands(table, vpre)
        b.note(f"lock decks: bands {bands} (kept at N = {', '.join(map(str, INJ_NS))}: "
               f"{[kept_band(table, vpre, n) for n in INJ_NS]}), reference band {ref_band}")
        inj = [(inj_job, (b, band, table, vpre, band == ref_band)) for band in bands]
    run_all(inj + jobs)
    for key, item in results.items():
        if isinstance(key, str) and key in KEYS:
            values[key], sources[key] = item
    tables = {key[1]: item for key, item in results.items() if isinstance(key, tuple) and key[0] == "inj"}
    if inj and len(tables) == len(inj):
        try:
            got, src = inj_values(tables, ref_band)
            values.update(got)
            sources.update(src)
        except MeasureError as err:
            errors.append(f"lock decks: {err}")
    # the pieces that combine
    if "filter_c" in results and "lf_c2_f" in values:
        try:
            c1, c1b = lf_caps(results["filter_c"]["n"], results["filter_c"]["c"], values["lf_c2_f"])
            values["lf_c1_f"], sources["lf_c1_f"] = c1, "filter deck (total C, cal low) less C2 of the netlist"
            values["lf_c1b_f"], sources["lf_c1b_f"] = c1b, "filter deck (total C, cal low less cal high)"
        except MeasureError as err:
            errors.append(f"filter: {err}")
    if "wide_tau" in results and "pfd_trst_s" in values:
        values["pfd_wide_s"] = results["wide_tau"] + values["pfd_trst_s"]
        sources["pfd_wide_s"] = ("detector decks wide_1..3 (least |offset| with wide 1, both sides, to "
                                 f"{WIDE_STEPS_PS[-1]:g} ps) + pfd_trst_s")
    return values, sources, errors


def corner_values(b):
    c = b.corner
    if c not in CORNER_NAMES:
        raise SimError(f"corner {c!r} is not one of {', '.join(CORNER_NAMES)}")
    src = "corner header (SIGNOFF_HEADER)" if os.environ.get("SIGNOFF_HEADER") else "corner header"
    return ({"corner": c, "vdd_v": b.params["vdd"], "temp_c": b.params["temp"], "f_ref_hz": F_REF},
            {"corner": src, "vdd_v": src, "temp_c": src, "f_ref_hz": "the specification's reference (250 MHz)"})


def noise_module():
    """benches/noise.py if it defines measure_noise, else None."""
    try:
        import noise
    except ModuleNotFoundError as err:
        if err.name == "noise":
            return None
        raise
    return noise if callable(getattr(noise, "measure_noise", None)) else None


def noise_values(b):
    """measure_noise(bench, corner): {key: value or (value, source)} -> (values, sources), every noise key."""
    got = noise_module().measure_noise(b, b.corner)
    if not isinstance(got, dict):
        raise MeasureError(f"measure_noise returned {type(got).__name__}, not a dict")
    values, sources = {}, {}
    for key, item in got.items():
        if key not in NOISE_KEYS:
            raise MeasureError(f"measure_noise gave {key}, which is not a noise key")
        value, src = item if isinstance(item, tuple) else (item, "noise decks (benches/noise.py)")
        values[key], sources[key] = value, src
    lacking = [k for k in NOISE_KEYS if k not in values]
    if lacking:
        raise MeasureError(f"measure_noise gave no {', '.join(lacking)}")
    return values, sources


def run_model(b, params):
    """build/model/mdll_model --params FILE --bench in the file's folder: [(name, value)] of its figures."""
    if not EXE.is_file() or not os.access(EXE, os.X_OK):
        raise SimError(f"model executable missing: {EXE.relative_to(ROOT)} (build it first)")
    t0 = time.time()
    out_file, err_file = params.parent / "model.out", params.parent / "model.err"
    with open(out_file, "w") as out, open(err_file, "w") as err:
        proc = subprocess.Popen([str(EXE), "--params", params.name, "--bench"], cwd=params.parent,
                                stdout=out, stderr=err, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(proc.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    with b._lock:
        b.cpu["model"] = usage.ru_utime + usage.ru_stime
        b.wall["model"] = time.time() - t0
    b.note(f"model: exit {code}, cpu {b.cpu['model']:.1f} s, wall {b.wall['model']:.1f} s")
    if code != 0:
        last = (err_file.read_text(errors="replace").strip().splitlines() or ["no message"])[-1]
        raise SimError(f"the model exited {code}: {last[:200]}")
    return model_figures(out_file.read_text(errors="replace"))


class NotLocked(Exception):
    """The model's loop did not lock for the step run: no step to fit (the lock rows show why)."""


def step_errors(b, params, pump=1.0):
    """The model's 20 ps reference step (mdll_model --step): (baseline, errors from the step's cycle on),
    seconds. The executable prints the step run less its step-free twin cycle by cycle (design review P2)
    in its second column, so the errors are the step response and the baseline, the mean over the 16
    cycles before the step, is zero (the two runs are the same up to the step)."""
    proc = subprocess.run([str(EXE), "--params", params.name, "--step", "--pump-scale", f"{pump:g}"],
                          cwd=params.parent, capture_output=True, text=True)
    if proc.returncode == 3:
        raise NotLocked(proc.stderr.strip()[-200:])
    if proc.returncode != 0:
        raise SimError(f"mdll_model --step exited {proc.returncode}: {proc.stderr.strip()[-200:]}")
    rows = [ln.split(",") for ln in proc.stdout.splitlines()[1:] if ln.strip()]
    try:
        k = np.array([int(r[0]) for r in rows])
        e = np.array([float(r[1]) for r in rows]) * 1e-12
    except (ValueError, IndexError) as err:
        raise MeasureError(f"mdll_model --step printed a line it should not: {err}") from None
    if k.size == 0 or not np.array_equal(k, np.arange(k[0], k[0] + k.size)) or k[0] > -8 or k[-1] < 40:
        raise MeasureError("mdll_model --step printed no cycles -8..40 around its step")
    return float(np.mean(e[k < 0])), e[k >= 0]


def step_figures(b, params):
    """Design review R9 and L4 on the model: the 20 ps step's fit (measure.step_tail, the rule the transistor
    step run uses), the settling's change for G -+10 % (pump currents x0.9, x1.1), and the spread of the
    settling fitted over 10 and over 40 cycles of tail with 0.1 ps of seeded scatter added (20 draws)."""
    try:
        base, e = step_errors(b, params)
    except NotLocked as why:
        b.note(f"step (model): no figures, the loop did not lock: {why}")
        print(f"model: no step figures: the loop did not lock ({why})", file=sys.stderr)
        return []
    nom = measure.step_tail(e, base, tail=40)
    out = [("step_peak_ps", nom["peak"] * 1e12), ("step_e1_ps", nom["e1"] * 1e12),
           ("step_tail_max_ps", nom["a"] * 1e12), ("step_rho", nom["rho"]),
           ("step_settle_cycles", nom["settle_cycles"])]
    for tag, pump in (("gm10", 0.9), ("gp10", 1.1)):
        base_g, e_g = step_errors(b, params, pump)
        fit = measure.step_tail(e_g, base_g, tail=40)
        out.append((f"step_settle_{tag}_pct", (fit["settle_cycles"] / nom["settle_cycles"] - 1) * 100))
    rng = np.random.default_rng(9)
    for tail in (10, 40):
        settles, failed = [], 0
        for _ in range(20):
            noisy = e.copy()
            noisy[1:] += rng.normal(0.0, 0.1e-12, noisy.size - 1)
            try:
                settles.append(measure.step_tail(noisy, base, tail=tail)["settle_cycles"])
            except MeasureError:
                failed += 1
        if len(settles) < 10:
            raise MeasureError(f"the {tail}-cycle fit failed on {failed} of 20 scattered tails")
        out.append((f"step_fit{tail}_spread_pct", float(np.std(settles) / np.mean(settles) * 100)))
        out.append((f"step_fit{tail}_failed", failed))
    b.note("step (model): " + ", ".join(f"{k} {v:.4g}" for k, v in out))
    return out


def codes_changed(fresh, kept):
    """How many of the codes (band, trim, ltrim at each N) differ between two {n: codes} readings; an N
    that one of them lacks counts all three."""
    count = 0
    for n in set(fresh) | set(kept):
        for key in ("band", "trim", "ltrim"):
            if n not in fresh or n not in kept or fresh[n][key] != kept[n][key]:
                count += 1
    return count


def codes_figures(b, params):
    """The codes the loop and ripple benches take from the corner's committed parameter file
    (tests/cases/params_<corner>.txt) against those this run's measurements give (both by the Verilated
    logic's cold start, mdll_model --codes, N = 16 and 10): codes_changed counts those that differ. A run
    whose own cold start does not lock calibrates no codes: all six count."""
    kept = presets.model_codes(b.corner, [16, 10])
    try:
        fresh = presets.model_codes(b.corner, [16, 10], path=params)
    except presets.CodesNotLocked as why:
        b.note(f"codes: this run's cold start does not lock ({why}); no codes")
        fresh = {}
    for n in (16, 10):
        b.note(f"codes N={n}: this run {fresh.get(n)}, committed file {kept[n]}")
    return [("codes_changed", codes_changed(fresh, kept))]


def main(argv):
    help_asked(__doc__, argv)
    t_start = time.time()
    out_path = None
    if argv:
        if len(argv) != 2 or argv[0] != "--params-only":
            raise SystemExit("usage: model.py [--params-only OUT]")
        out_path = Path(argv[1]).resolve()
    workers = int(os.environ.get("MODEL_WORKERS", "2"))
    b = ModelBench("model")
    b.nice = 5  # beside the loop bench's lock runs, CI's longest chain (spicerun.Bench)
    values, sources = corner_values(b)
    got, src, errors = measure_blocks(b, workers)
    values.update(got)
    sources.update(src)
    if noise_module() is None:
        errors.append("noise measurements missing (benches/noise.py has no measure_noise)")
    else:
        try:
            got, src = noise_values(b)
            values.update(got)
            sources.update(src)
        except REFUSED + (ValueError, KeyError) as err:
            errors.append(f"noise: {err}")
    measured = set(values)
    missing = [k for k in file_keys(values) if k not in measured]
    path = out_path or b.folder / "model.params"
    path.write_text(params_text(values, sources, missing_ok=tuple(missing)))
    b.note(f"parameter file {path}" + (f" (missing: {', '.join(missing)})" if missing else ""))
    figures = []
    if out_path is None and {"pfd_sign_zero_s", "pfd_sign_zero_after0_s"} <= measured:
        figures.append(("sign_history_ps", sign_history_ps(values)))
    if out_path is None:
        if not EXE.is_file():
            errors.append(f"model executable missing: {EXE.relative_to(ROOT)} (build it first)")
        elif not missing and not errors:
            try:
                figures += run_model(b, path)
                # the step and codes runs wait for their own children: their CPU is this process's
                # children's since the model's run (no deck runs now)
                before = resource.getrusage(resource.RUSAGE_CHILDREN)
                figures += step_figures(b, path)
                figures += codes_figures(b, path)
                after = resource.getrusage(resource.RUSAGE_CHILDREN)
                b.cpu["model_step_codes"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
                b.note(f"model step and codes runs: cpu {b.cpu['model_step_codes']:.2f} s")
            except REFUSED as err:
                errors.append(str(err))
    for name, value in figures:
        figure(name, value)
    if out_path is None:
        for stem in sorted(b.cpu):
            figure(f"cpu_min_{stem}", b.cpu[stem] / 60, 3)
        figure("cpu_min_total", sum(b.cpu.values()) / 60, 4)
        figure("wall_min", (time.time() - t_start) / 60, 3)
    b.note(f"cpu {sum(b.cpu.values()) / 60:.2f} min over {len(b.cpu)} decks, wall "
           f"{(time.time() - t_start) / 60:.2f} min")
    if missing or errors:
        for e in errors:
            print(f"model: {e}", file=sys.stderr)
        if missing:
            print(f"model: no value for {', '.join(missing)}; {path} is incomplete", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except REFUSED as err:
        print(f"model: {err}", file=sys.stderr)
        sys.exit(1)
