// Detector: the flip-flop phase-frequency detector with its reset pulse, lock-point trim, sign flop and
// wide flag, per reference cycle (it clears at refp's falling edge, so each reference cycle pairs refp
// with the fb that falls within half a reference period of it).
//   tau   = t_fb - t_refp                                  (+: fb late, the ring slow)
//   tau'  = tau - (pfd_tau0_s + pfd_lt_lsb_s (ltrim - 16)) + tau_m,  tau_m = trst (I_dn - I_up) / I_up
//           (the lock-point trim and the pump's mismatch move the charge zero to tau0(ltrim))
//   w_up  = max(tau', 0) + trst,  w_dn = max(-tau', 0) + trst
//   sign  = [tau < z],  z = pfd_sign_zero_s after a 1,    (the sign flop on the undelayed pair; its decision
//                       pfd_sign_zero_after0_s after a 0    point follows its own last reading)
//   wide  = [max(w_up, w_dn) >= pfd_wide_s]
#pragma once
#include <algorithm>
#include <cmath>

#include "params.h"

struct DetectorOut {
  double w_up_s = 0, w_dn_s = 0;
  bool sign = false, wide = false;
};

class Detector {
 public:
  explicit Detector(const Params& p)
      : trst_s_(p.get("pfd_trst_s")),
        tau0_s_(p.get("pfd_tau0_s")),
        lt_lsb_s_(p.get("pfd_lt_lsb_s")),
        sign_zero1_s_(p.get("pfd_sign_zero_s")),
        sign_zero0_s_(p.get("pfd_sign_zero_after0_s")),
        wide_s_(p.get("pfd_wide_s")),
        tau_m_s_(p.get("pfd_trst_s") * (p.get("icp_dn_a") - p.get("icp_up_a")) / p.get("icp_up_a")) {}

  // A paired cycle: fb at tau from refp; the sign flop samples fb and keeps the reading.
  DetectorOut pair(double tau_s, int ltrim) {
    DetectorOut o;
    const double tp = tau_s - (tau0_s_ + lt_lsb_s_ * (ltrim - 16)) + tau_m_s_;
    o.w_up_s = std::max(tp, 0.0) + trst_s_;
    o.w_dn_s = std::max(-tp, 0.0) + trst_s_;
    o.sign = tau_s < sign_zero_s();
    last_sign_ = o.sign;
    o.wide = std::max(o.w_up_s, o.w_dn_s) >= wide_s_;
    return o;
  }
  // refp with no fb before the clear half a period later: up stays high until the clear; the sign flop
  // samples fb low.
  DetectorOut refp_alone(double half_period_s) {
    DetectorOut o;
    o.w_up_s = half_period_s;
    o.sign = false;
    last_sign_ = false;
    o.wide = true;
    return o;
  }
  // fb with no refp before the clear: dn stays high until the clear (no refp edge: the sign flop holds).
  DetectorOut fb_alone(double width_s) const {
    DetectorOut o;
    o.w_dn_s = width_s;
    o.sign = true;
    o.wide = true;
    return o;
  }
  double lock_point_s(int ltrim) const { return tau0_s_ + lt_lsb_s_ * (ltrim - 16); }
  // the decision point of the next reading: it follows the flop's last one
  double sign_zero_s() const { return last_sign_ ? sign_zero1_s_ : sign_zero0_s_; }
  bool last_sign() const { return last_sign_; }

 private:
  double trst_s_, tau0_s_, lt_lsb_s_, sign_zero1_s_, sign_zero0_s_, wide_s_, tau_m_s_;
  bool last_sign_ = false;  // the flop's reading; it starts cleared
};
