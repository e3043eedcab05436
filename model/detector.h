// Detector: the flip-flop phase-frequency detector with its reset pulse, lock-point trim, sign flop and
// wide flag, per reference cycle (it clears at refp's falling edge, so each reference cycle pairs refp
// with the fb that falls within half a reference period of it).
//   tau   = t_fb - t_refp                                  (+: fb late, the ring slow)
//   tau'  = tau - (pfd_tau0_s + pfd_lt_lsb_s (ltrim - 16)) + tau_m,  tau_m = trst (I_dn - I_up) / I_up
//           (the lock-point trim and the pump's mismatch move the charge zero to tau0(ltrim))
//   w_up  = max(tau', 0) + trst,  w_dn = max(-tau', 0) + trst
//   sign  = [tau < pfd_sign_zero_s]                        (the sign flop on the undelayed pair)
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
        sign_zero_s_(p.get("pfd_sign_zero_s")),
        wide_s_(p.get("pfd_wide_s")),
        tau_m_s_(p.get("pfd_trst_s") * (p.get("icp_dn_a") - p.get("icp_up_a")) / p.get("icp_up_a")) {}

  // A paired cycle: fb at tau from refp.
  DetectorOut pair(double tau_s, int ltrim) const {
    DetectorOut o;
    const double tp = tau_s - (tau0_s_ + lt_lsb_s_ * (ltrim - 16)) + tau_m_s_;
    o.w_up_s = std::max(tp, 0.0) + trst_s_;
    o.w_dn_s = std::max(-tp, 0.0) + trst_s_;
    o.sign = tau_s < sign_zero_s_;
    o.wide = std::max(o.w_up_s, o.w_dn_s) >= wide_s_;
    return o;
  }
  // refp with no fb before the clear half a period later: up stays high until the clear.
  DetectorOut refp_alone(double half_period_s) const {
    DetectorOut o;
    o.w_up_s = half_period_s;
    o.sign = false;
    o.wide = true;
    return o;
  }
  // fb with no refp before the clear: dn stays high until the clear.
  DetectorOut fb_alone(double width_s) const {
    DetectorOut o;
    o.w_dn_s = width_s;
    o.sign = true;
    o.wide = true;
    return o;
  }
  double lock_point_s(int ltrim) const { return tau0_s_ + lt_lsb_s_ * (ltrim - 16); }
  double sign_zero_s() const { return sign_zero_s_; }

 private:
  double trst_s_, tau0_s_, lt_lsb_s_, sign_zero_s_, wide_s_, tau_m_s_;
};
