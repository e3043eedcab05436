// Pump: the mirror-biased current-steering charge pump. Each cycle's charge into the filter:
//   Q = I_up * w_up - I_dn * w_dn        (+: vctrl rises, the ring speeds up)
// with its noise while conducting: var(Q) = S_i / 2 * (w_up + w_dn)   (S_i one-sided, A^2/Hz)
#pragma once
#include <cmath>

#include "params.h"

class Pump {
 public:
  explicit Pump(const Params& p)
      : i_up_a_(p.get("icp_up_a")), i_dn_a_(p.get("icp_dn_a")), s_i_a2_hz_(p.get("noise_cp_white_a2_hz")) {}
  double charge_c(double w_up_s, double w_dn_s) const { return i_up_a_ * w_up_s - i_dn_a_ * w_dn_s; }
  double charge_sigma_c(double w_up_s, double w_dn_s) const {
    return std::sqrt(s_i_a2_hz_ / 2 * (w_up_s + w_dn_s));
  }
  double i_up_a() const { return i_up_a_; }
  double i_dn_a() const { return i_dn_a_; }
  void scale(double up, double dn) { i_up_a_ *= up; i_dn_a_ *= dn; }

 private:
  double i_up_a_, i_dn_a_, s_i_a2_hz_;
};
