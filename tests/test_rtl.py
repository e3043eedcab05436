"""Checks of the calibration and control logic (rtl/): Verilator lint clean, no latch after Yosys
synthesis, and no X or Z output in the reset test (tb/reset_tb.sv under Icarus), each run through its
make target on the tree. Each check is also shown to see a planted fault, on copies under /tmp: an
unused signal must fail the lint, a latch must fail the synthesis check, and the reset test must count
an undriven output bit at every sampled cycle and X on an input that reaches the outputs.
Then the sequence itself, under Icarus with an ideal ring (CTRL_TB below, written to /tmp): the codes it
finds (the lock-point trim one past its search's end), the band count's fast threshold, the edges
between inj_en, the preset, cp_en and cal, the skip cycles (inj_en low one cycle, cp_en two) and the
cycle whose sign is the skip reading (shown to fail when the reading moves one cycle either way, on
copies of the RTL), the cycle counts of a cold start, of the recounts and of a start from preset codes,
and each error path (cal_fail low and high, band 31 kept at the bottom of the window, a dead ring,
trim_sat both ways, a stopped reference: inj_en and cp_en low and the preset held at once, released at
a falling edge once the reference is back)."""
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TB = ROOT / "tb" / "reset_tb.sv"
FIGURE = re.compile(r"^logic\.unknown_outputs = (\d+)$", re.M)
SAMPLED = re.compile(r"^reset_tb: (\d+) reference cycles sampled, (\d+) output bits each", re.M)


CTRL_TB = r"""// Sequence bench: mdll_ctrl around an ideal ring. divo runs at f_ref (1 + x), x = x0 - 0.036 band
// (+ 0.07 with vc_top, - 0.07 with vc_bot), and at f_ref exactly while inj_en is on. The detector's sign
// at ref edge m depends on edge m - 1: injected, fb(m) is an ordinary edge and sign = ltrim < l0; skipped,
// fb(m) comes from the free edge of cycle m - 1 and sign = trim > t0 (the skip shows in the comparison
// after the skipped edge, never in its own). wide stays low. Events are taken 0.1 ns after each falling
// edge, in reference cycles counted from the release of reset; ref_lost's rise and the outputs it holds
// are timed from the moment the reference stops.
`timescale 1ns / 1ps
module ctrl_tb;
  real    x0, x, half, stop_t, lost_t, fall_t = 0.0;
  integer l0, t0, preset, stopref, dead, noauto;
  logic clk = 1'b0, divo = 1'b0, rst_n = 1'b1, sign = 1'b0, wide = 1'b0, we = 1'b0, run_clk = 1'b1;
  logic inj_prev = 1'b0;
  logic [2:0] addr = 3'd0;
  logic [15:0] wdata = 16'd0, rdata;
  logic [4:0] band, trim, ltrim;
  logic [3:0] ndiv;
  logic inj_en, cp_en, cal, vc_preset, vc_top, vc_bot, div_rst, lock, ref_lost;
  integer cyc = 0, inj_at = -1, pre_at = -1, cp_at = -1, cal_at = -1, top_on = 0, top_off_at = -1;
  integer bot_on = 0, bot_off_at = -1, bot_pre_bad = 0, rises = 0;
  integer lock_at = -1, skips = 0, skip_len_bad = 0, skip_cp_bad = 0, cp_low = 0, low_run = 0;
  logic inj_p = 1'b0, pre_p = 1'b1, cp_p = 1'b0, cal_p = 1'b0, lock_p = 1'b0, top_p = 1'b0, bot_p = 1'b0;

  mdll_ctrl dut (.clk_i(clk), .rst_ni(rst_n), .divo_i(divo), .sign_i(sign), .wide_i(wide),
    .reg_we_i(we), .reg_addr_i(addr), .reg_wdata_i(wdata), .reg_rdata_o(rdata), .band_o(band),
    .trim_o(trim), .ltrim_o(ltrim), .ndiv_o(ndiv), .inj_en_o(inj_en), .cp_en_o(cp_en), .cal_o(cal),
    .vc_preset_o(vc_preset), .vc_top_o(vc_top), .vc_bot_o(vc_bot), .div_rst_o(div_rst), .lock_o(lock),
    .ref_lost_o(ref_lost));

  always #2.0 clk = run_clk ? ~clk : 1'b0;
  always begin
    x = inj_en ? 0.0 : (x0 - 0.036 * band + (vc_top ? 0.07 : 0.0) - (vc_bot ? 0.07 : 0.0));
    half = 2.0 / (1.0 + x);
    #(half);
    if (!dead) divo = ~divo;
  end
  always @(posedge clk) begin
    cyc = cyc + 1;
    #0.3;
    sign = inj_prev ? (ltrim < l0) : (trim > t0);
    inj_prev = inj_en;   // launched at falling edges: its level at this rising edge
  end
  always @(posedge ref_lost) lost_t = $realtime;
  always @(posedge clk) rises = rises + 1;
  always @(negedge clk) fall_t = $realtime;
  always @(negedge clk) begin
    #0.1;
    if (inj_en && !inj_p && inj_at < 0) inj_at = cyc;
    if (!vc_preset && pre_p && pre_at < 0) pre_at = cyc;
    if (cp_en && !cp_p && cp_at < 0) cp_at = cyc;
    if (cal && !cal_p && cal_at < 0) cal_at = cyc;
    if (lock && !lock_p && lock_at < 0) lock_at = cyc;
    if (vc_top) top_on = top_on + 1;
    if (!vc_top && top_p) top_off_at = cyc;
    if (vc_bot) bot_on = bot_on + 1;
    if (!vc_bot && bot_p) bot_off_at = cyc;
    if (vc_bot && !vc_preset) bot_pre_bad = bot_pre_bad + 1;
    if (cal) begin
      // cp_en low from the falling edge that drops inj_en to the second one after it raises it again.
      if (cp_en != (inj_en && inj_p)) skip_cp_bad = skip_cp_bad + 1;
      if (!cp_en) cp_low = cp_low + 1;
      if (!inj_en) low_run = low_run + 1;
      if (inj_en && !inj_p) begin
        skips = skips + 1;
        if (low_run != 1) skip_len_bad = skip_len_bad + 1;
        low_run = 0;
      end
    end
    inj_p = inj_en; pre_p = vc_preset; cp_p = cp_en; cal_p = cal; lock_p = lock; top_p = vc_top;
    bot_p = vc_bot;
  end

  task automatic wr(input logic [2:0] a, input logic [15:0] d);
    @(posedge clk); #0.3 we = 1'b1; addr = a; wdata = d;
    @(posedge clk); #0.3 we = 1'b0;
  endtask
  task automatic show(input logic [2:0] a, input string name);
    #0.3 addr = a; #0.1 $display("ctrl_tb: %s = %0d", name, rdata);
  endtask

  initial begin
    if (!$value$plusargs("x0=%f", x0)) x0 = 0.036 * 9 + 0.025;
    if (!$value$plusargs("l0=%d", l0)) l0 = 11;
    if (!$value$plusargs("t0=%d", t0)) t0 = 21;
    if (!$value$plusargs("preset=%d", preset)) preset = 0;
    if (!$value$plusargs("stopref=%d", stopref)) stopref = 0;
    if (!$value$plusargs("noauto=%d", noauto)) noauto = 0;
    if (!$value$plusargs("dead=%d", dead)) dead = 0;
    #1 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #1 rst_n = 1'b1;
    cyc = 0;
    if (preset) begin
      wr(3'd2, 16'd9); wr(3'd3, 16'd20); wr(3'd4, 16'd12); wr(3'd1, 16'd12); wr(3'd0, 16'h000f);
      cyc = 0;   // from the restarting write
    end
    if (noauto) begin
      wr(3'd0, 16'h0001);   // enable, no auto_restart
      cyc = 0;
    end
    repeat (2600) @(posedge clk);
    show(3'd2, "band"); show(3'd3, "trim"); show(3'd4, "ltrim"); show(3'd5, "status");
    show(3'd7, "count");
    $display("ctrl_tb: ndiv_o = %0d", ndiv);
    $display("ctrl_tb: inj_at = %0d", inj_at);     $display("ctrl_tb: preset_fall_at = %0d", pre_at);
    $display("ctrl_tb: cp_at = %0d", cp_at);       $display("ctrl_tb: cal_at = %0d", cal_at);
    $display("ctrl_tb: lock_at = %0d", lock_at);   $display("ctrl_tb: top_cycles = %0d", top_on);
    $display("ctrl_tb: top_off_at = %0d", top_off_at);
    $display("ctrl_tb: bot_cycles = %0d", bot_on); $display("ctrl_tb: bot_off_at = %0d", bot_off_at);
    $display("ctrl_tb: bot_pre_bad = %0d", bot_pre_bad);
    $display("ctrl_tb: skips = %0d", skips);       $display("ctrl_tb: skip_len_bad = %0d", skip_len_bad);
    $display("ctrl_tb: skip_cp_bad = %0d", skip_cp_bad); $display("ctrl_tb: cp_low = %0d", cp_low);
    $display("ctrl_tb: inj_en = %0d", inj_en);     $display("ctrl_tb: cp_en = %0d", cp_en);
    $display("ctrl_tb: vc_preset = %0d", vc_preset); $display("ctrl_tb: div_rst = %0d", div_rst);
    if (stopref) begin
      // The reference stops (clk held low) for 200 ns, 0.5 ns after a rising edge.
      @(posedge clk); #0.5 run_clk = 1'b0; stop_t = $realtime; lost_t = -1.0;
      wait (ref_lost === 1'b1);
      #0.1;
      $display("ctrl_tb: lost_after_ps = %0d", $rtoi((lost_t - stop_t) * 1000.0));
      $display("ctrl_tb: lost_inj_en = %0d", inj_en);
      $display("ctrl_tb: lost_cp_en = %0d", cp_en);
      $display("ctrl_tb: lost_vc_preset = %0d", vc_preset);
      $display("ctrl_tb: lost_lock = %0d", lock);
      #100;
      $display("ctrl_tb: stopped_ref_lost = %0d", ref_lost);
      $display("ctrl_tb: stopped_inj_en = %0d", inj_en);
      $display("ctrl_tb: stopped_cp_en = %0d", cp_en);
      $display("ctrl_tb: stopped_vc_preset = %0d", vc_preset);
      $display("ctrl_tb: stopped_lock = %0d", lock);
      show(3'd5, "stopped_status");   // a host's read during the outage, with no reference edge
      rises = 0;
      run_clk = 1'b1;
      // The hold's release: the first change of inj_en, cp_en or vc_preset (with auto_restart the
      // sequence restarts and none changes: the divider's reset rising ends the wait).
      wait (inj_en === 1'b1 || cp_en === 1'b1 || vc_preset === 1'b0 || div_rst === 1'b1);
      $display("ctrl_tb: released_rises = %0d", rises);
      $display("ctrl_tb: released_on_fall = %0d", (clk === 1'b0) && ($realtime - fall_t < 0.001));
      $display("ctrl_tb: released_div_rst = %0d", div_rst);
      repeat (20) @(posedge clk);
      show(3'd5, "status_after");
      $display("ctrl_tb: ref_lost_after = %0d", ref_lost);
      $display("ctrl_tb: inj_en_after = %0d", inj_en);
      $display("ctrl_tb: cp_en_after = %0d", cp_en);
    end
    $finish;
  end
endmodule
"""


def run(cmd, cwd=ROOT, timeout=600):
    tool = cmd[0]
    assert shutil.which(tool), f"{tool} not found: the check can't run"
    return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)


def reset_figures(out):
    """(unknown_outputs, cycles sampled) from the reset bench's output; exactly one figure line."""
    figs = FIGURE.findall(out)
    assert len(figs) == 1, f"expected one logic.unknown_outputs line:\n{out}"
    m = SAMPLED.search(out)
    assert m, f"no sample count line:\n{out}"
    return int(figs[0]), int(m.group(1))


def run_reset_bench(tb_text, workdir):
    tb = Path(workdir) / "reset_tb.sv"
    tb.write_text(tb_text)
    vvp = Path(workdir) / "reset_tb.vvp"
    comp = run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(vvp), "-s", "reset_tb", str(tb)]
               + [str(p) for p in RTL])
    assert comp.returncode == 0, comp.stderr
    sim = run(["vvp", "-n", str(vvp)], cwd=workdir)
    assert sim.returncode == 0, sim.stdout + sim.stderr
    return reset_figures(sim.stdout)


def test_rtl_files_present():
    names = {p.stem for p in RTL}
    for module in ("mdll_ctrl", "mdll_seq", "mdll_band", "mdll_trim", "mdll_lock", "mdll_regs"):
        assert module in names
    for p in RTL:   # one module a file, named as the file
        assert re.findall(r"^module\s+(\w+)", p.read_text(), re.M) == [p.stem]


def test_lint_clean():
    for p in RTL:
        assert "lint_off" not in p.read_text(), f"{p.name}: a waiver"
    res = run(["make", "-s", "rtl-lint"])
    assert res.returncode == 0, res.stdout + res.stderr
    assert "%Warning" not in res.stdout + res.stderr and "%Error" not in res.stdout + res.stderr


def test_lint_sees_a_fault():
    with tempfile.TemporaryDirectory(prefix="rtl_lint_", dir="/tmp") as tmp:
        files = []
        for p in RTL:
            text = p.read_text()
            if p.stem == "mdll_ctrl":
                text = text.replace("endmodule", "  logic stray_unused_net_q;\n  logic stray;\nendmodule")
            (Path(tmp) / p.name).write_text(text)
            files.append(str(Path(tmp) / p.name))
        res = run(["verilator", "--lint-only", "-Wall", "--top-module", "mdll_ctrl"] + files, cwd=tmp)
        assert res.returncode != 0 and "UNUSED" in res.stderr


def test_synth_no_latch():
    res = run(["make", "-s", "rtl-synth"], timeout=900)
    assert res.returncode == 0, res.stdout + res.stderr
    m = re.search(r"rtl-synth: (\d+) cells, no latch, check clean", res.stdout)
    assert m and int(m.group(1)) > 100, res.stdout
    stat = (ROOT / "build" / "run" / "rtl" / "stat.txt").read_text()
    assert "DLATCH" not in stat.upper() and "_DFF_" in stat


def test_synth_check_sees_a_latch():
    with tempfile.TemporaryDirectory(prefix="rtl_latch_", dir="/tmp") as tmp:
        (Path(tmp) / "l.sv").write_text(
            "module l (input logic en_i, input logic d_i, output logic q_o);\n"
            "  always_latch if (en_i) q_o = d_i;\nendmodule\n")
        script = ("read_slang l.sv; synth -top l; check -assert; "
                  "select -assert-none t:$dlatch* t:$adlatch* t:$_DLATCH*")
        res = run(["yosys", "-q", "-p", script], cwd=tmp)
        assert res.returncode != 0 and "selection is not empty" in res.stdout + res.stderr
        # The Makefile's script is the same one.
        assert "select -assert-none t:$$dlatch* t:$$adlatch* t:$$_DLATCH*" in (ROOT / "Makefile").read_text()


def test_reset_unknown_outputs_zero():
    res = run(["make", "-s", "reset-test"])
    assert res.returncode == 0, res.stdout + res.stderr
    unknown, sampled = reset_figures(res.stdout)
    assert sampled >= 4000
    assert unknown == 0
    assert "states visited 0x03ff" in res.stdout   # every sequence state was exercised


def test_reset_count_not_blind():
    text = TB.read_text()
    with tempfile.TemporaryDirectory(prefix="rtl_reset_", dir="/tmp") as tmp:
        unknown, sampled = run_reset_bench(text, tmp)
        assert unknown == 0
        # cal_o left unconnected: one Z bit at every sampled cycle.
        cut = re.sub(r"\.cal_o\s*\(cal_o\)", ".cal_o ()", text)
        assert cut != text
        unknown, sampled = run_reset_bench(cut, tmp)
        assert unknown == sampled
        # band_o left unconnected: five Z bits a cycle.
        cut = re.sub(r"\.band_o\s*\(band_o\)", ".band_o ()", text)
        assert cut != text
        unknown, sampled = run_reset_bench(cut, tmp)
        assert unknown == 5 * sampled
        # X on sign from the start: it reaches the trims and the outputs.
        xs = text.replace("sign = lfsr[0];", "sign = 1'bx;")
        assert xs != text
        unknown, _ = run_reset_bench(xs, tmp)
        assert unknown > 0


def test_reset_figure_parser_rejects_garbage():
    for bad in ("", "logic.unknown_outputs = \n", "logic.unknown_outputs = 0\nlogic.unknown_outputs = 0\n"
                "reset_tb: 10 reference cycles sampled, 43 output bits each\n"):
        try:
            reset_figures(bad)
        except AssertionError:
            continue
        raise AssertionError(f"accepted {bad!r}")


def compile_ctrl(workdir, rtl_files):
    tb = Path(workdir) / "ctrl_tb.sv"
    tb.write_text(CTRL_TB)
    vvp = Path(workdir) / "ctrl_tb.vvp"
    comp = run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(vvp), "-s", "ctrl_tb", str(tb)]
               + [str(p) for p in rtl_files])
    assert comp.returncode == 0, comp.stderr
    return vvp


@pytest.fixture(scope="module")
def ctrl_vvp():
    with tempfile.TemporaryDirectory(prefix="rtl_ctrl_", dir="/tmp") as tmp:
        yield compile_ctrl(tmp, RTL)


CTRL_KEYS = ("band", "trim", "ltrim", "status", "count", "ndiv_o", "inj_at", "preset_fall_at", "cp_at",
             "cal_at", "lock_at", "top_cycles", "top_off_at", "bot_cycles", "bot_off_at", "bot_pre_bad",
             "skips", "skip_len_bad", "skip_cp_bad", "cp_low", "inj_en", "cp_en", "vc_preset", "div_rst")
STOP_KEYS = ("lost_after_ps", "lost_inj_en", "lost_cp_en", "lost_vc_preset", "lost_lock",
             "stopped_ref_lost", "stopped_inj_en", "stopped_cp_en", "stopped_vc_preset", "stopped_lock",
             "stopped_status",
             "released_rises", "released_on_fall", "released_div_rst", "status_after", "ref_lost_after",
             "inj_en_after", "cp_en_after")


def ctrl_figures(out, keys=CTRL_KEYS):
    """The sequence bench's `ctrl_tb: key = value` lines; every key of keys must be there once."""
    figs = {}
    for key, val in re.findall(r"^ctrl_tb: (\w+) = (-?\d+)$", out, re.M):
        assert key not in figs, f"{key} twice"
        figs[key] = int(val)
    missing = [k for k in keys if k not in figs]
    assert not missing, f"missing {missing}:\n{out}"
    return figs


def run_ctrl(vvp, *plusargs, keys=CTRL_KEYS):
    res = run(["vvp", "-n", str(vvp)] + list(plusargs), cwd=vvp.parent)
    assert res.returncode == 0, res.stdout + res.stderr
    return ctrl_figures(res.stdout, keys)


def assert_failed_free_running(f):
    # cal_fail, trim_sat, the ndiv error: injection and pump off, preset released, ring free-running.
    assert (f["inj_en"], f["cp_en"], f["vc_preset"], f["div_rst"]) == (0, 0, 0, 0)
    assert f["lock_at"] == -1 and (f["status"] >> 8) == 9


# Cycle counts of the sequence (rtl/README.md, Sequence): divider wait 64, band search 6 x 140, capture
# 2, settle 128, lock-point trim 344 + 5 x 5, injection trim 344 + 5 x 5 x 4, hold-off 224, lock count
# 64, and 7 cycles of hand-over between the blocks.
COLD_LOCK = 64 + 840 + 2 + 128 + 369 + 444 + 224 + 64 + 7   # 2142
TOP_RECOUNT = 32 + 128 + 4                                   # 164
BOT_RECOUNT = 32 + 128 + 4 + 32                              # 196, when band 31 is kept


def test_sequence_cold_start(ctrl_vvp):
    f = run_ctrl(ctrl_vvp)
    # Ring: band 9 runs 2.5 % fast, band 10 1.1 % slow; the trims' zeros lie at ltrim 11 and trim 21.
    # ltrim: the search ends at 10, the last code reading fb early; 11 (one past) is the code in use.
    assert (f["band"], f["ltrim"], f["trim"]) == (9, 11, 21)
    assert 130 <= f["count"] <= 132                     # band 9 recounted: 128 x 1.025
    assert f["preset_fall_at"] == f["inj_at"]           # the preset released with inj_en
    assert f["cp_at"] == f["inj_at"] + 2                # pump after the two capture cycles
    assert f["cal_at"] == f["cp_at"] + 128              # cal after the first 128-cycle settle
    # 25 skips (5 a step), each one cycle long, cp_en low for two cycles from the same falling edge.
    assert f["skips"] == 25 and f["skip_len_bad"] == 0 and f["skip_cp_bad"] == 0
    assert f["cp_low"] == 50
    assert f["top_cycles"] == 0 and f["bot_cycles"] == 0
    assert f["inj_at"] == 64 + 6 * 140 + 3              # divider wait, six counts, hand-over
    assert f["lock_at"] == COLD_LOCK == 2142
    assert f["status"] == 0x0801                        # Run, lock


def test_sequence_fast_count_threshold(ctrl_vvp):
    # Band 9 1.0 % fast counts 129: not fast (a count of 128-129 can come from a slow ring); band 8 kept.
    f = run_ctrl(ctrl_vvp, "+x0=0.334")
    assert f["band"] == 8 and 133 <= f["count"] <= 134 and f["status"] == 0x0801


def test_sequence_band0_at_vtop(ctrl_vvp):
    f = run_ctrl(ctrl_vvp, "+x0=-0.03")                 # band 0 3 % slow at vpre, 4 % fast at vtop
    assert f["band"] == 0 and f["count"] == 133
    assert 164 <= f["top_cycles"] <= 166 and f["top_off_at"] == f["inj_at"] == f["preset_fall_at"]
    assert f["bot_cycles"] == 0
    assert f["lock_at"] == COLD_LOCK + TOP_RECOUNT and f["status"] == 0x0801


def test_sequence_cal_fail_low(ctrl_vvp):
    f = run_ctrl(ctrl_vvp, "+x0=-0.1")                  # band 0 still 3 % slow at vtop
    assert f["band"] == 0 and f["count"] == 124 and f["status"] & 0xff == 0x08
    assert f["top_cycles"] > 0
    assert_failed_free_running(f)


def test_sequence_dead_ring(ctrl_vvp):
    f = run_ctrl(ctrl_vvp, "+dead=1")                   # divo never toggles: no stale count
    assert f["count"] == 0 and f["status"] & 0xff == 0x08
    assert_failed_free_running(f)


def test_sequence_bottom_recount_keeps_band31(ctrl_vvp):
    # Band 31 6.5 % fast at the preset (count 136 >= 135), 0.5 % slow at the bottom of the window (127):
    # kept; vc_bot falls after the count, the filter returns to the ordinary preset for 32 cycles, and
    # the loop starts from the preset (vc_top never rises).
    f = run_ctrl(ctrl_vvp, "+x0=1.181")
    assert f["band"] == 31 and f["count"] == 127 and f["status"] == 0x0801
    assert f["bot_cycles"] == 32 + 128 + 4 and f["bot_pre_bad"] == 0 and f["top_cycles"] == 0
    assert f["inj_at"] == f["bot_off_at"] + 32 + 1 == f["preset_fall_at"]
    assert f["lock_at"] == COLD_LOCK + BOT_RECOUNT


def test_sequence_cal_fail_high(ctrl_vvp):
    # Band 31 12 % fast at the preset, still 5 % fast (134 >= 130) at the bottom of the window.
    f = run_ctrl(ctrl_vvp, "+x0=1.236")
    assert f["band"] == 31 and f["count"] == 134 and f["status"] & 0xff == 0x10
    assert f["bot_cycles"] > 0 and f["bot_pre_bad"] == 0
    assert_failed_free_running(f)
    # Band 31 5 % fast (134 < 135): kept at the preset with no recount, no fail.
    f = run_ctrl(ctrl_vvp, "+x0=1.166")
    assert f["band"] == 31 and f["count"] == 134 and f["bot_cycles"] == 0 and f["status"] == 0x0801
    assert f["lock_at"] == COLD_LOCK
    f = run_ctrl(ctrl_vvp, "+x0=1.15")                  # band 31 3.4 % fast: kept, no recount
    assert f["band"] == 31 and f["bot_cycles"] == 0 and f["status"] == 0x0801


def test_sequence_skip_reading_cycle(ctrl_vvp):
    # The bench's skip shows only in the comparison after the skipped edge. Taken there (phase 2), the
    # injection trim finds the zero at 21; taken one cycle early (the skipped edge's own comparison,
    # ordinary) or one late (the next ordinary one), every reading is an ordinary sign: with ltrim one
    # past its zero that is always 0 (never late), and the search saturates at 31.
    f = run_ctrl(ctrl_vvp, "+t0=13")
    assert f["trim"] == 13 and f["status"] == 0x0801
    src = (ROOT / "rtl" / "mdll_trim.sv").read_text()
    take = "(!sel_q || (phase_q == 2'd2))"
    assert src.count(take) == 1
    for phase in ("2'd1", "2'd3"):
        with tempfile.TemporaryDirectory(prefix="rtl_skip_", dir="/tmp") as tmp:
            files = []
            for p in RTL:
                text = p.read_text()
                if p.stem == "mdll_trim":
                    text = text.replace(take, f"(!sel_q || (phase_q == {phase}))")
                (Path(tmp) / p.name).write_text(text)
                files.append(Path(tmp) / p.name)
            vvp = compile_ctrl(tmp, files)
            for t0 in ("13", "21"):
                f = run_ctrl(vvp, f"+t0={t0}")
                assert f["trim"] == 31 and f["status"] & 0xff == 0x20, (phase, t0, f)


def test_sequence_skip_pump_check_not_blind():
    # cp_en low for the skipped cycle only (not for the comparison after it): the bench must see it.
    src = (ROOT / "rtl" / "mdll_trim.sv").read_text()
    pump = "assign pump_off_o = (state_q == TmRead) && sel_q && !phase_q[1];"
    assert src.count(pump) == 1
    with tempfile.TemporaryDirectory(prefix="rtl_pump_", dir="/tmp") as tmp:
        files = []
        for p in RTL:
            text = p.read_text()
            if p.stem == "mdll_trim":
                text = text.replace(pump, "assign pump_off_o = skip_o;")
            (Path(tmp) / p.name).write_text(text)
            files.append(Path(tmp) / p.name)
        f = run_ctrl(compile_ctrl(tmp, files))
        assert f["skips"] == 25 and f["cp_low"] == 25 and f["skip_cp_bad"] == 25


def test_sequence_trim_sat(ctrl_vvp):
    f = run_ctrl(ctrl_vvp, "+l0=40")                    # ltrim always reads fb early: 31
    assert f["ltrim"] == 31 and f["status"] & 0xff == 0x20 and f["skips"] == 0
    assert_failed_free_running(f)
    f = run_ctrl(ctrl_vvp, "+t0=40")                    # skip readings never late: trim 31
    assert f["trim"] == 31 and f["ltrim"] == 11 and f["status"] & 0xff == 0x20
    assert_failed_free_running(f)
    f = run_ctrl(ctrl_vvp, "+l0=0")                     # ltrim never reads fb early: 0, not 1
    assert f["ltrim"] == 0 and f["status"] & 0xff == 0x20


def test_sequence_ltrim_centred(ctrl_vvp):
    # The search ends at l0 - 1 (the last code reading fb early); the code in use is one past it.
    for l0 in (5, 30):
        f = run_ctrl(ctrl_vvp, f"+l0={l0}")
        assert f["ltrim"] == l0 and f["trim"] == 21 and f["status"] == 0x0801


def test_sequence_from_preset_codes(ctrl_vvp):
    f = run_ctrl(ctrl_vvp, "+preset=1")                 # band 9, trim 20, ltrim 12, N = 12, manual
    assert (f["band"], f["trim"], f["ltrim"], f["ndiv_o"]) == (9, 20, 12, 11)
    assert f["cal_at"] == -1 and f["skips"] == 0
    assert f["cp_at"] == f["inj_at"] + 2 == f["preset_fall_at"] + 2
    assert f["lock_at"] == 64 + 2 + 128 + 64 + 2        # 260 from the restarting write
    assert f["status"] == 0x0801


def test_sequence_stopped_reference(ctrl_vvp):
    f = run_ctrl(ctrl_vvp, "+stopref=1", keys=CTRL_KEYS + STOP_KEYS)
    assert f["lock_at"] == COLD_LOCK
    # The reference stops 0.5 ns after a rising edge; divo runs on at 4 ns. The watchdog fires at the
    # 4th or 5th divo edge (3 divo cycles without a change of the toggle, after its synchroniser).
    assert 12000 <= f["lost_after_ps"] <= 20500
    # At that moment inj_en and cp_en are low, the preset is on and lock is low, with no ref edge.
    assert (f["lost_inj_en"], f["lost_cp_en"], f["lost_vc_preset"], f["lost_lock"]) == (0, 0, 1, 0)
    # 100 ns later: still held.
    assert (f["stopped_ref_lost"], f["stopped_inj_en"], f["stopped_cp_en"], f["stopped_vc_preset"],
            f["stopped_lock"]) == (1, 0, 0, 1, 0)
    # status read during the outage (design review M7): ref_lost set, lock clear, still in Run (8).
    assert f["stopped_status"] & 0x5 == 0x4 and (f["stopped_status"] >> 8) == 8
    # Once it runs again: lol is set and auto_restart has restarted the sequence (Idle or DivWait).
    assert f["released_div_rst"] == 1
    assert f["status_after"] & 0x2 and (f["status_after"] >> 8) in (0, 1)
    assert f["ref_lost_after"] == 0 and (f["inj_en_after"], f["cp_en_after"]) == (0, 0)


def test_sequence_stopped_reference_release(ctrl_vvp):
    # Without auto_restart the sequence stays in Run: the hold is released from the reference domain,
    # at a falling edge a few rising edges after the reference is back, and the loop runs again.
    f = run_ctrl(ctrl_vvp, "+stopref=1", "+noauto=1", keys=CTRL_KEYS + STOP_KEYS)
    assert f["lock_at"] == COLD_LOCK + 1
    assert (f["lost_inj_en"], f["lost_cp_en"], f["lost_vc_preset"]) == (0, 0, 1)
    assert f["released_div_rst"] == 0 and f["released_on_fall"] == 1
    assert 3 <= f["released_rises"] <= 8
    assert (f["inj_en_after"], f["cp_en_after"], f["ref_lost_after"]) == (1, 1, 0)
    assert f["status_after"] == 0x0802                  # Run, lol, lock counting again


def test_stopped_status_check_not_blind():
    # A copy of the RTL whose status takes the reference domain's copy of ref_lost (the register block
    # runs on the reference): during the outage the status bench must read ref_lost = 0.
    src = (ROOT / "rtl" / "mdll_ctrl.sv").read_text()
    live = re.compile(r"\.ref_lost_i(\s+)\(ref_lost\),")
    assert len(live.findall(src)) == 1
    with tempfile.TemporaryDirectory(prefix="rtl_status_", dir="/tmp") as tmp:
        files = []
        for p in RTL:
            text = p.read_text()
            if p.stem == "mdll_ctrl":
                text = live.sub(r".ref_lost_i\1(ref_lost_ref),", text)
            (Path(tmp) / p.name).write_text(text)
            files.append(Path(tmp) / p.name)
        f = run_ctrl(compile_ctrl(tmp, files), "+stopref=1", keys=CTRL_KEYS + STOP_KEYS)
        assert f["stopped_ref_lost"] == 1 and f["stopped_status"] & 0x4 == 0


def test_ctrl_parser_rejects_garbage():
    good = "\n".join(f"ctrl_tb: {k} = 1" for k in CTRL_KEYS)
    assert ctrl_figures(good)["band"] == 1
    for bad in ("", good.replace("ctrl_tb: cal_at = 1", ""), good + "\nctrl_tb: band = 2"):
        with pytest.raises(AssertionError):
            ctrl_figures(bad)
    with pytest.raises(AssertionError):
        ctrl_figures(good, CTRL_KEYS + STOP_KEYS)
