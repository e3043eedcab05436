// Regulator: the PMOS-pass regulator as its measured closed loop, vref (= vctrl) -> vreg:
//   H(s) = wn^2 / (s^2 + 2 zeta wn s + wn^2), vreg = H (vctrl + ldo_offset_v) + PSRR ripple + noise,
//   zeta from the phase margin, PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)),
//   wn from the -3 dB bandwidth, w_bw = wn sqrt(1 - 2 zeta^2 + sqrt(4 zeta^4 - 4 zeta^2 + 2)).
// State [y, y', u] with u held between events (u' = 0), moved exactly by exp(A dt).
// Ripple: a vdd sine of amplitude a at f_r reaches vreg as a 10^(-PSRR/20) sin(2 pi f_r t) (the
// measured rejection at 100 MHz, applied at the ripple's own frequency).
// Supply step: vdd moved by dv (supply_dv, from a case's time on) reaches vreg as dv 10^(-PSRR_lf/20),
// the measured rejection at 1 MHz (ldo_psrr_db_lf), entering at the loop's input with vctrl:
//   u = vctrl + ldo_offset_v + supply_dv 10^(-PSRR_lf/20)
// so it arrives through H (settled within a few 1/wn, nanoseconds). The step's first nanoseconds, where
// the rejection is nearer the 100 MHz figure, are not modelled: the tracking loop (2 MHz) sees the
// settled share only.
#pragma once
#include <cmath>

#include "linalg.h"
#include "params.h"

class Regulator {
 public:
  explicit Regulator(const Params& p)
      : offset_v_(p.get("ldo_offset_v")),
        psrr_lin_(std::pow(10.0, -p.get("ldo_psrr_db_100m") / 20)),
        psrr_lf_lin_(std::pow(10.0, -p.get("ldo_psrr_db_lf") / 20)) {
    zeta_ = zeta_from_pm(p.get("ldo_pm_deg"));
    const double z2 = zeta_ * zeta_;
    const double k = std::sqrt(1 - 2 * z2 + std::sqrt(4 * z2 * z2 - 4 * z2 + 2));
    wn_ = 2 * M_PI * p.get("ldo_bw_hz") / k;
    a_ = Mat3{};
    a_[0][1] = 1;
    a_[1][0] = -wn_ * wn_;
    a_[1][1] = -2 * zeta_ * wn_;
    a_[1][2] = wn_ * wn_;
  }

  static double zeta_from_pm(double pm_deg) {
    const double pm = pm_deg * M_PI / 180;
    double lo = 1e-3, hi = 5.0;
    for (int i = 0; i < 80; ++i) {
      const double z = 0.5 * (lo + hi);
      const double got = std::atan(2 * z / std::sqrt(std::sqrt(1 + 4 * z * z * z * z) - 2 * z * z));
      if (got < pm) lo = z; else hi = z;
    }
    return 0.5 * (lo + hi);
  }

  void settle(double vctrl) { x_ = {input(vctrl), 0, input(vctrl)}; }
  void advance(double dt, double vctrl) {
    x_[2] = input(vctrl);
    if (dt > 0) x_ = mat_vec(expm(a_, dt), x_);
  }
  double ripple_v(double t) const { return ripple_mv * 1e-3 * psrr_lin_ * std::sin(2 * M_PI * ripple_hz * t); }
  double vreg() const { return x_[0]; }
  double zeta() const { return zeta_; }
  double wn() const { return wn_; }

  double ripple_mv = 0.0, ripple_hz = 100e6;  // a case's vdd ripple ahead of the regulator
  double supply_dv = 0.0;                     // a case's vdd step (V, from vdd_v), set at its time

 private:
  double input(double vctrl) const { return vctrl + offset_v_ + supply_dv * psrr_lf_lin_; }

  double offset_v_, psrr_lin_, psrr_lf_lin_, zeta_ = 0.7, wn_ = 1e9;
  Mat3 a_{};
  Vec3 x_{0.4, 0, 0.4};
};
