// LoopFilter: the passive second-order filter with its calibration switch (spice/lf.sp).
//   C1a (= lf_c1_f - lf_c1b_f) on vcp; C1b to vcp through its switch lf_rsw_ohm (open while cal is high);
//   R (lf_r_ohm) from vcp to vctrl; C2 (lf_c2_f) on vctrl. State x = [vcp, vb, vctrl] (vb: C1b's plate):
//     C1a vcp'   = (vb - vcp)/Rsw + (vctrl - vcp)/R
//     C1b vb'    = (vcp - vb)/Rsw                    (both Rsw terms absent while cal is high)
//     C2  vctrl' = (vcp - vctrl)/R
//   moved exactly between events, x(t + dt) = exp(A dt) x(t); a pump charge Q lands on vcp: vcp += Q/C1a.
//   R's thermal noise (one-sided 4kT/R A^2/Hz) moves a charge q of variance 2kT dt / R from vcp to
//   vctrl over dt. cal: C1b keeps its voltage while out and shares charge when it comes back.
//   Preset: every node to the preset voltage.
#pragma once
#include "linalg.h"
#include "params.h"

class LoopFilter {
 public:
  explicit LoopFilter(const Params& p)
      : c1a_f_(p.get("lf_c1_f") - p.get("lf_c1b_f")),
        c1b_f_(p.get("lf_c1b_f")),
        r_ohm_(p.get("lf_r_ohm")),
        c2_f_(p.get("lf_c2_f")),
        rsw_ohm_(p.get("lf_rsw_ohm")) {
    build();
  }

  void set_cal(bool cal) {
    if (cal != cal_) {
      cal_ = cal;
      build();
    }
  }
  bool cal() const { return cal_; }
  void preset(double v) { x_ = {v, v, v}; }
  void charge(double q_c) {
    x_[0] += q_c / c1a_f_;
    clip();
  }
  void r_noise(double q_c) {  // q moved through R from vcp to vctrl
    x_[0] -= q_c / c1a_f_;
    x_[2] += q_c / c2_f_;
  }
  void advance(double dt) {
    if (dt > 0) x_ = mat_vec(expm(a_, dt), x_);
    clip();
  }
  // The pump loses its current outside its output range, taken as the ring table's vreg range (the
  // control window): vcp stops there.
  void set_range(double lo, double hi) { lo_v_ = lo; hi_v_ = hi; }
  double vcp() const { return x_[0]; }
  double vctrl() const { return x_[2]; }
  double r_ohm() const { return r_ohm_; }
  double c_total_f() const { return c1a_f_ + (cal_ ? 0.0 : c1b_f_) + c2_f_; }

 private:
  void build() {
    a_ = Mat3{};
    const double gsw = cal_ ? 0.0 : 1.0 / rsw_ohm_, g = 1.0 / r_ohm_;
    a_[0][0] = -(gsw + g) / c1a_f_;
    a_[0][1] = gsw / c1a_f_;
    a_[0][2] = g / c1a_f_;
    a_[1][0] = gsw / c1b_f_;
    a_[1][1] = -gsw / c1b_f_;
    a_[2][0] = g / c2_f_;
    a_[2][2] = -g / c2_f_;
  }
  void clip() { x_[0] = x_[0] < lo_v_ ? lo_v_ : (x_[0] > hi_v_ ? hi_v_ : x_[0]); }
  double c1a_f_, c1b_f_, r_ohm_, c2_f_, rsw_ohm_;
  double lo_v_ = -1e9, hi_v_ = 1e9;
  bool cal_ = false;
  Mat3 a_{};
  Vec3 x_{0.4, 0.4, 0.4};
};
