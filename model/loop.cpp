#include "loop.h"

#include <algorithm>
#include <stdexcept>

Loop::Loop(const Params& p, const LoopConfig& c)
    : p_(p),
      c_(c),
      ring_(p),
      ref_(p),
      det_(p),
      pump_(p),
      lf_(p),
      reg_(p),
      noise_(p, c.seed, c.noise) {
  if (c_.n < 1 || c_.n > 31) throw std::runtime_error("N out of range");
  if (c_.ref_return_s < kNever && !(c_.ref_return_s > c_.ref_stop_s))
    throw std::runtime_error("the reference returns only after it stops");
  ring_.scale = c_.ring_scale;
  pump_.scale(c_.pump_up_scale, c_.pump_dn_scale);
  reg_.ripple_mv = c_.ripple_mv;
  t_ref_s_ = 1.0 / p.get("f_ref_hz");
  half_s_ = t_ref_s_ / 2;
  timeout_s_ = p.get("win_timeout_s");
  vpre_v_ = p.get("vpre_v");
  vtop_v_ = p.get("vtop_v");
  vbot_v_ = p.get("vbot_v");
  lo_ = logic_.out();
  n_cur_ = lo_.ndiv + 1;
  lf_.set_range(std::min(p.list("ring_vreg_v").front(), p.get("vbot_v")),
                std::max(p.list("ring_vreg_v").back(), p.get("vtop_v")));
  lf_.preset(vpre_v_);
  reg_.settle(vpre_v_);
  vreg_eff_ = reg_.vreg();
  f_now_ = ring_.f_hz(lo_.band, vreg_eff_);
}

double Loop::ref_time(long k) const {
  double t = (1.0 + c_.start_phase + k) * t_ref_s_;
  if (t > c_.ref_step_at_s) t += c_.ref_step_s;
  return t;
}

void Loop::schedule(double t, Ev type, long gen) {
  heap_.push_back({t, seq_++, type, gen});
  std::push_heap(heap_.begin(), heap_.end());
}

// Moves every analog state from now_ to t1 (no event in between):
//   filter x(t1) = exp(A dt) x(now) + R's noise charge; regulator on the new vctrl;
//   f = f(band, vreg + ripple) at both ends, phi += dt (f(now) + f(t1)) / 2, plus the noise's phase:
//   f (d ln f / dvreg * integral of the regulator's noise + integral of the ring's flicker y);
//   the ring's edges that phi passes are recorded (the last one and their count for e_bench).
void Loop::advance(double t1) {
  const double dt = t1 - now_;
  if (dt <= 0) return;
  lf_.advance(dt);
  lf_.r_noise(noise_.r_charge(dt, lf_.r_ohm()));
  if (lo_.vc_preset) lf_.preset(preset_v());
  reg_.advance(dt, lf_.vctrl());
  vreg_eff_ = reg_.vreg() + reg_.ripple_v(t1);
  const double f_new = ring_.f_hz(lo_.band, vreg_eff_);
  const double f_avg = 0.5 * (f_now_ + f_new);
  const double kv = ring_.dlnf_dv(lo_.band, vreg_eff_);
  const double phi_old = phi_;
  phi_ += f_avg * (dt + kv * noise_.ldo_v_int(dt) + noise_.ring_y_int(dt));
  if (win_ != Win::Held) {
    const double rate = (phi_ - phi_old) / dt;
    for (int m = static_cast<int>(std::floor(phi_old)) + 1; m <= phi_ && m < n_cur_; ++m)
      if (m >= 1) {
        const double t = now_ + (m - phi_old) / rate + jit_[m - 1];
        nat_last_ = t;
        ++nat_count_;
        if (c_.record_edges && now_ >= c_.record_from_s) res_.edges_s.push_back(t);
      }
  }
  f_now_ = f_new;
  now_ = t1;
}

// A new divider interval from a window edge at now_: N periods, each with its thermal draw; after an
// injected edge the first half-period is longer by d.
void Loop::new_interval(bool injected, double d) {
  n_cur_ = lo_.ndiv + 1;
  phi_ = injected ? -d * f_now_ : 0.0;
  win_inj_ = false;
  inj_w_ = inj_t_ = NAN;
  jit_.assign(n_cur_, 0.0);
  double sum = 0;
  for (int i = 0; i < n_cur_; ++i) jit_[i] = (sum += noise_.ring_period_jitter());
  win_ = Win::Armed;
  fb_done_ = false;
  predict();
}

// t_nat = now + (N - phi) / f + sum of the interval's draws; the window opens half a period before.
void Loop::predict() {
  if (win_ == Win::Held || win_ == Win::Done || fb_done_) return;
  const double t_nat = now_ + (n_cur_ - phi_) / f_now_ + jit_.back();
  if (std::fabs(t_nat - t_nat_) < 1e-16 && gen_ > 0) return;
  t_nat_ = t_nat;
  ++gen_;
  if (win_ == Win::Armed) {
    t_open_ = std::max(now_, t_nat_ - 0.5 / f_now_);
    schedule(t_open_, Ev::WinOpen, gen_);
  }
  fb_t_ = std::max(now_, t_nat_ + fb_offset());
  schedule(fb_t_, Ev::Fb, gen_);
  if (win_ == Win::OpenNatural) schedule(std::max(now_, t_nat_), Ev::NatEdge, gen_);
}

// fb after the natural edge: fb's shift where the window opened injecting (at this window's wait, or the
// table's longest before refd has come), and the trim's delay where the trim sits on the fb path
double Loop::fb_offset() const {
  const double shift = win_inj_ ? ref_.shift_s(lo_.band, std::isnan(inj_w_) ? INFINITY : inj_w_) : 0.0;
  return shift + ref_.fb_trim_s(lo_.trim);
}

// fb's event again after its offset changed (the window opened injecting, or refd gave the wait)
void Loop::reschedule_fb() {
  if (win_ == Win::Held || win_ == Win::Done || fb_done_) return;
  fb_t_ = std::max(now_, t_nat_ + fb_offset());
  schedule(fb_t_, Ev::Fb, gen_);
}

// The injected edge that refd, risen at t_refd, makes in the open window: t_inj = t_refd + g(band, w),
// w = t_inj - t_nat (the lock-state tables), not before now (a window that opened after refd rose).
void Loop::inject_from(double t_refd) {
  inj_t_ = std::max(now_, ref_.inject_s(lo_.band, t_refd, t_nat_));
  inj_w_ = inj_t_ - t_nat_;
  schedule(inj_t_, Ev::Inject);
  reschedule_fb();
}

void Loop::window_edge(double t, bool injected) {
  double d = 0.0;
  if (injected) {
    e_last_ = t - t_nat_;
    d = ref_.d_s(lo_.band, e_last_);
    // as the transistor bench: the period ending here less the mean of the others since the last injected edge
    e_bench_last_ = (nat_count_ > 0 && !std::isnan(inj_last_) && !std::isnan(nat_last_))
                        ? (t - nat_last_) - (nat_last_ - inj_last_) / nat_count_
                        : NAN;
    inj_last_ = t;
    nat_last_ = NAN;
    nat_count_ = 0;
  } else {
    nat_last_ = t;
    ++nat_count_;
  }
  if (!fb_done_) fb_orphan_ = fb_t_;  // the edge came before x3 rose: fb still comes at its time
  if (c_.record_edges && t >= c_.record_from_s) res_.edges_s.push_back(t);
  logic_.divo(true);
  schedule(t + 0.5 * n_cur_ / f_now_, Ev::DivoFall);
  win_ = Win::Done;
  new_interval(injected, d);
  if (!std::isnan(fb_orphan_)) schedule(fb_orphan_, Ev::Fb, -1);
  apply_logic();  // the divo-clocked watchdog may have changed inj_en and lock
}

// The detector: each refp pairs with an fb within half a reference period (it clears at refp's fall).
void Loop::detector_fb(double t) {
  if (!std::isnan(refp_pending_) && t - refp_pending_ < half_s_) {
    const double tau = t - refp_pending_;
    refp_pending_ = NAN;
    pair(tau);
  } else if (paired_) {  // a second fb after this cycle's pair: dn until the clear
    fb_pending_ = t;
  } else if (!std::isnan(fb_pending_) && t - fb_pending_ > t_ref_s_) {
    // no reference any more: dn has stayed high since the last fb
    charge(0.0, t - fb_pending_);
    fb_pending_ = t;
  } else if (std::isnan(fb_pending_)) {
    fb_pending_ = t;
  }
}

void Loop::detector_refp(double t) {
  paired_ = false;
  if (!std::isnan(fb_pending_) && t - fb_pending_ < half_s_) {
    const double tau = fb_pending_ - t;
    fb_pending_ = NAN;
    pair(tau);
  } else {
    fb_pending_ = NAN;
    refp_pending_ = t;
  }
}

void Loop::pair(double tau) {
  det_out_ = det_.pair(tau, lo_.ltrim);
  tau_last_ = tau;
  paired_ = true;
  charge(det_out_.w_up_s, det_out_.w_dn_s);
}

void Loop::charge(double w_up, double w_dn) {
  if (!lo_.cp_en) return;
  const double q = pump_.charge_c(w_up, w_dn) + noise_.pump_charge(pump_.charge_sigma_c(w_up, w_dn));
  lf_.charge(q);
}

void Loop::detector_clear(double t) {
  if (!std::isnan(refp_pending_)) {  // refp with no fb: up until the clear
    det_out_ = det_.refp_alone(t - refp_pending_);
    charge(det_out_.w_up_s, 0.0);
    refp_pending_ = NAN;
    paired_ = true;
  }
  if (paired_ && !std::isnan(fb_pending_)) {  // a second fb: dn until the clear
    const DetectorOut d = det_.fb_alone(t - fb_pending_);
    charge(0.0, d.w_dn_s);
    det_out_.wide = det_out_.wide || d.wide;
    fb_pending_ = NAN;
  }
}

// The preset the bias block gives: vtop or vbot while the logic recounts an end band, else vpre.
double Loop::preset_v() const { return lo_.vc_top ? vtop_v_ : (lo_.vc_bot ? vbot_v_ : vpre_v_); }

void Loop::apply_logic() {
  const LogicOut before = lo_;
  lo_ = logic_.out();
  lf_.set_cal(lo_.cal);
  if (lo_.vc_preset) lf_.preset(preset_v());
  if (lo_.band != before.band) {
    f_now_ = ring_.f_hz(lo_.band, vreg_eff_);
  }
  if (lo_.div_rst && win_ != Win::Held) {
    win_ = Win::Held;
    ++gen_;
  } else if (!lo_.div_rst && win_ == Win::Held) {
    new_interval(false);
  }
  if (lo_.lock && std::isnan(res_.t_lock_s)) res_.t_lock_s = now_;
  if (before.lock && !lo_.lock && !std::isnan(res_.t_lock_s)) res_.lock_lost_after_lock = true;
  predict();
}

LoopResult Loop::run() {
  if (c_.n != 16) c_.writes.insert(c_.writes.begin(), {1, c_.n});
  if (c_.preset_codes) {
    c_.writes.push_back({2, c_.band});
    c_.writes.push_back({3, c_.trim});
    c_.writes.push_back({4, c_.ltrim});
    c_.writes.push_back({0, 0xF});  // enable, auto_restart, manual band, manual trims
  }
  for (const auto& w : c_.writes) logic_.write(w.first, w.second);
  if (!std::isnan(c_.vc_release_v)) {
    lf_.preset(c_.vc_release_v);
    reg_.settle(c_.vc_release_v);
  }
  for (const auto& w : c_.late_writes) schedule(w.t_s, Ev::Write);
  if (c_.supply_step_at_s < kNever) schedule(c_.supply_step_at_s, Ev::Supply);
  for (double t : c_.status_at_s) schedule(t, Ev::Read);
  schedule(ref_time(0), Ev::RefRise);
  schedule(1e-9, Ev::Tick);
  double t_end = c_.t_stop_s;
  while (!heap_.empty()) {
    std::pop_heap(heap_.begin(), heap_.end());
    const Event ev = heap_.back();
    heap_.pop_back();
    if (ev.t > t_end) break;
    advance(ev.t);
    ++res_.events;
    switch (ev.type) {
      case Ev::Tick:
        predict();
        schedule(now_ + 1e-9, Ev::Tick);
        break;
      case Ev::RefRise: {
        // refp and refd leave the reference edge through refbuf's common delay (it cancels: fb is
        // timed against refp), refd with the reference path's offset and jitter
        schedule(now_ + RefPath::kCommonDelayS, Ev::Refp);
        schedule(now_ + RefPath::kCommonDelayS + ref_.refd_offset_s(lo_.band, lo_.trim) + noise_.ref_jitter(),
                 Ev::RefdRise);
        logic_.ref_rise();
        apply_logic();
        schedule(now_ + half_s_, Ev::RefFall);
        // stopped after ref_stop_s; back (if ever) at the first edge of its grid from ref_return_s
        double t_next = ref_time(++k_ref_);
        if (t_next > c_.ref_stop_s && c_.ref_return_s < kNever)
          while (t_next < c_.ref_return_s) t_next = ref_time(++k_ref_);
        if (t_next <= c_.ref_stop_s || t_next >= c_.ref_return_s) schedule(t_next, Ev::RefRise);
        break;
      }
      case Ev::RefFall: {
        detector_clear(now_);
        CycleRecord r;
        r.t_s = now_ - half_s_ + RefPath::kCommonDelayS;
        r.e_s = e_last_;
        r.e_bench_s = e_bench_last_;
        r.tau_s = tau_last_;
        r.vctrl_v = lf_.vctrl();
        r.vreg_v = reg_.vreg();
        r.sign = det_out_.sign;
        r.wide = det_out_.wide;
        logic_.ref_fall(det_out_.sign, det_out_.wide);
        apply_logic();
        r.logic = lo_;
        r.count = logic_.read(7);
        res_.cycles.push_back(r);
        det_out_ = DetectorOut{};
        e_last_ = tau_last_ = e_bench_last_ = NAN;
        if (c_.stop_at_lock && !std::isnan(res_.t_lock_s) && t_end == c_.t_stop_s)
          t_end = std::min(c_.t_stop_s, res_.t_lock_s + c_.hold_after_lock_s);
        break;
      }
      case Ev::RefdRise:
        refd_rise_ = now_;
        refd_fall_ = now_ + ref_.width_s();
        schedule(refd_fall_, Ev::RefdFall);
        if (win_ == Win::OpenWaiting && std::isnan(inj_t_)) inject_from(now_);
        break;
      case Ev::Inject:
        if (win_ == Win::OpenWaiting && std::fabs(now_ - inj_t_) < 1e-15) window_edge(now_, true);
        break;
      case Ev::RefdFall:
        break;
      case Ev::Refp:
        detector_refp(now_);
        break;
      case Ev::WinOpen:
        if (ev.gen != gen_ || win_ != Win::Armed) break;
        if (!lo_.inj_en) {
          win_ = Win::OpenNatural;
          schedule(std::max(now_, t_nat_), Ev::NatEdge, gen_);  // the ring's own edge (fb may come later)
        } else {
          win_ = Win::OpenWaiting;
          win_inj_ = true;
          if (now_ >= refd_rise_ && now_ < refd_fall_) inject_from(refd_rise_);  // refd already high: a slow ring
          else schedule(now_ + timeout_s_, Ev::Timeout, gen_);
          reschedule_fb();
        }
        break;
      case Ev::Fb:
        if (ev.gen == -1) {  // the fb of an interval that ended early
          if (!std::isnan(fb_orphan_) && std::fabs(now_ - fb_orphan_) < 1e-15) {
            detector_fb(now_);
            fb_orphan_ = NAN;
          }
          break;
        }
        if (ev.gen != gen_ || fb_done_ || win_ == Win::Held || std::fabs(now_ - fb_t_) > 1e-15) break;
        if (win_ == Win::Armed) {  // the window has not opened yet (it opens at t_nat - T/2)
          win_ = lo_.inj_en ? Win::OpenWaiting : Win::OpenNatural;
          if (win_ == Win::OpenWaiting) schedule(now_ + timeout_s_, Ev::Timeout, gen_);
          else schedule(std::max(now_, t_nat_), Ev::NatEdge, gen_);
        }
        fb_done_ = true;
        fb_orphan_ = NAN;
        detector_fb(now_);
        break;
      case Ev::NatEdge:  // the ring's own edge in a window that does not inject
        if (ev.gen == gen_ && win_ == Win::OpenNatural) window_edge(now_, false);
        break;
      case Ev::Timeout:
        if (ev.gen == gen_ && win_ == Win::OpenWaiting) window_edge(now_, false);
        break;
      case Ev::DivoFall:
        logic_.divo(false);
        apply_logic();
        break;
      case Ev::Write:
        for (const auto& w : c_.late_writes)
          if (w.t_s == now_) logic_.write(w.addr, w.data);
        break;
      case Ev::Supply:  // vdd steps; the regulator takes it from here on (regulator.h)
        reg_.supply_dv = c_.supply_step_mv * 1e-3;
        break;
      case Ev::Read:    // a host's read of status: combinational, no reference edge needed
        res_.status_reads.push_back({now_, logic_.read(5)});
        break;
    }
  }
  res_.t_end_s = now_;
  res_.final_logic = logic_.out();
  res_.status = logic_.read(5);
  res_.count = logic_.read(7);
  return res_;
}
