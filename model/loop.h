// Loop: the event-driven MDLL. Events are edges (reference, refd, the window's opening and timeout, fb,
// divo), time is double-precision seconds, and the analog state (filter, regulator, ring phase, noise)
// moves exactly between events. One run is one start of the IP: reset released at t = 0.
//
// Ring, divider and window. The divider counts N ring periods from the last window edge (the edge that
// injection replaces); the ring's phase phi (periods) grows at f(band, vreg) (1 + y_flicker), and the
// natural edge of the window is where phi reaches N, plus the sum of the N periods' thermal draws:
//   t_nat = t(phi = N) + sum_i j_i,  j_i ~ N(0, sigma_c)
// After an injected edge the first half-period is longer by D(band, w): phi starts at -D f.
// The window opens half a period before t_nat (x1 rises). With inj_en low the edge is natural (t_nat).
// With inj_en high the mux holds the ring until refd: the edge comes at the later of the window's opening
// and t_inj = t_refd + g(band, w), w = t_inj - t_nat (the wait: the lock-state tables, model/refpath.h),
// while refd is high, or at the timeout when refd never comes.
// fb rises at the natural edge time (x3 rises at its own time, injected or not; its fixed delay cancels
// against refbuf's tap) in a skip cycle, later by shift(band, w) where the window opened injecting (w of
// this cycle's refd; where refd has not come yet, the table's longest wait), and by the trim's delay
// where the trim sits on the fb path; the detector sees tau = t_fb - t_refp.
// The injected-edge error: e = t_inj - t_nat (+: the injected edge late, the period ending on it long);
// e_bench, as the transistor loop bench reads it (benches/measure.py injected_error): the x1 period that
// ends on the injected edge less the mean of the other periods since the previous injected edge.
#pragma once
#include <cmath>
#include <cstdint>
#include <limits>
#include <string>
#include <vector>

#include "detector.h"
#include "logic.h"
#include "loopfilter.h"
#include "noise.h"
#include "params.h"
#include "pump.h"
#include "refpath.h"
#include "regulator.h"
#include "ring.h"

constexpr double kNever = std::numeric_limits<double>::infinity();

struct LoopConfig {
  int n = 16;                        // N, written to the ndiv register when it is not the reset's 16
  double start_phase = 0.0;          // the first reference edge at (1 + start_phase) T_ref
  double ring_scale = 1.0;           // every ring frequency times this (band residual, process shift)
  bool preset_codes = false;         // manual band and trims from the registers: lock from preset
  int band = 16, trim = 16, ltrim = 16;
  double t_stop_s = 12e-6;
  bool stop_at_lock = true;          // end the run hold_after_lock_s after the lock flag
  double hold_after_lock_s = 0.0;
  double ref_stop_s = kNever;        // the reference stops after this time (watchdog case) ...
  double ref_return_s = kNever;      // ... and returns: its first edge at or after this time, on its grid
  double supply_step_mv = 0.0;       // vdd steps by this (mV, ahead of the regulator) ...
  double supply_step_at_s = kNever;  // ... at this time
  std::vector<double> status_at_s;   // times at which a host reads status (register 5)
  double ref_step_s = 0.0;           // a phase step of the reference (+: late) ...
  double ref_step_at_s = kNever;     // ... from the first edge after this time
  double pump_up_scale = 1.0, pump_dn_scale = 1.0;
  double vc_release_v = NAN;         // if set: the filter starts here with the preset released (F4)
  std::vector<std::pair<int, int>> writes;  // register writes from the start, one a reference cycle
  struct LateWrite {
    double t_s;
    int addr, data;
  };
  std::vector<LateWrite> late_writes;       // register writes queued at a time (a restart case)
  uint64_t seed = 1;
  NoiseSwitches noise = NoiseSwitches::none();
  double ripple_mv = 0.0;
  bool record_edges = false;         // keep every output edge time (for the jitter)
  double record_from_s = 0.0;
};

struct CycleRecord {        // one a reference cycle, taken at ref's falling edge
  double t_s = 0;           // the reference edge
  double e_s = NAN;         // injected-edge error of the window edge in this cycle (NaN: none injected)
  double e_bench_s = NAN;   // the same edge's error as the transistor bench reads it from the x1 periods
  double tau_s = NAN;       // t_fb - t_refp of the detector's pair (NaN: none)
  double vctrl_v = 0, vreg_v = 0;
  LogicOut logic;
  bool sign = false, wide = false;
  int count = 0;            // the logic's band count register
};

struct LoopResult {
  double t_lock_s = NAN;    // first rise of the lock flag
  double t_end_s = 0;
  std::vector<CycleRecord> cycles;
  std::vector<double> edges_s;  // output edges (x1 falling), from record_from_s
  std::vector<std::pair<double, int>> status_reads;  // (time, status) at each of status_at_s
  LogicOut final_logic;
  int status = 0, count = 0;    // registers 5 and 7 at the end
  long events = 0;
  bool lock_lost_after_lock = false;
};

class Loop {
 public:
  Loop(const Params& p, const LoopConfig& c);
  LoopResult run();

 private:
  enum class Win { Held, Armed, OpenNatural, OpenWaiting, Done };
  enum class Ev { RefRise, Refp, RefFall, RefdRise, RefdFall, WinOpen, Fb, Timeout, DivoFall, Tick, Write,
                  Supply, Read, Inject, NatEdge };
  struct Event {
    double t;
    long seq;
    Ev type;
    long gen;
    bool operator<(const Event& o) const { return t != o.t ? t > o.t : seq > o.seq; }
  };

  void schedule(double t, Ev type, long gen = 0);
  void advance(double t1);
  void apply_logic();
  double preset_v() const;
  void new_interval(bool injected, double d = 0.0);
  void predict();
  double fb_offset() const;
  void reschedule_fb();
  void inject_from(double t_refd);
  void window_edge(double t, bool injected);
  void detector_fb(double t);
  void detector_refp(double t);
  void detector_clear(double t);
  void pair(double tau);
  void charge(double w_up, double w_dn);
  double ref_time(long k) const;

  const Params& p_;
  LoopConfig c_;
  Ring ring_;
  RefPath ref_;
  Detector det_;
  Pump pump_;
  LoopFilter lf_;
  Regulator reg_;
  Noise noise_;
  Logic logic_;
  LogicOut lo_;

  double t_ref_s_, half_s_, timeout_s_, vpre_v_, vtop_v_, vbot_v_;
  double now_ = 0, f_now_ = 0, vreg_eff_ = 0;
  // ring, divider and window
  Win win_ = Win::Held;
  int n_cur_ = 16;
  double phi_ = 0;
  std::vector<double> jit_;      // the current interval's period draws, cumulative
  double t_nat_ = 0, t_open_ = 0;
  long gen_ = 0;
  bool fb_done_ = false;
  double fb_orphan_ = NAN;       // an fb still to come after an early window edge
  double fb_t_ = NAN;            // the time the current window's fb event is valid for
  bool win_inj_ = false;         // the window opened injecting (seli rose): fb shifted
  double inj_w_ = NAN;           // this window's wait, once refd has come (NaN before)
  double inj_t_ = NAN;           // the injected edge this window's refd makes
  // the x1 edges for e_bench: the last natural edge, how many since the last injected edge, that edge
  double nat_last_ = NAN, inj_last_ = NAN;
  int nat_count_ = 0;
  // reference and refd
  long k_ref_ = 0;
  double refd_rise_ = -1, refd_fall_ = -1;
  // detector
  double refp_pending_ = NAN, fb_pending_ = NAN;
  bool paired_ = false;
  DetectorOut det_out_{};
  double tau_last_ = NAN, e_last_ = NAN, e_bench_last_ = NAN;
  // queue
  std::vector<Event> heap_;
  long seq_ = 0;
  LoopResult res_;
  size_t next_write_ = 0;
};
