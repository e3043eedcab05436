// Ring: the three-stage ring's free-running frequency from the ring bench's table at the corner.
//   f(band, vreg) = exp(interpolation of ln f over vreg, linear between the table's points and
//   extrapolated from the end segments), each band on its own curve (bands are integers).
// scale multiplies every frequency: a case's process shift (a ring 5 % slow: scale = 0.95).
#pragma once
#include <cmath>
#include <vector>

#include "params.h"

class Ring {
 public:
  explicit Ring(const Params& p) : vreg_v_(p.list("ring_vreg_v")) {
    for (int b = 0; b < 32; ++b) {
      std::vector<double> lnf;
      for (double f : p.list(Params::band_key(b))) lnf.push_back(std::log(f));
      ln_f_.push_back(lnf);
    }
  }

  double scale = 1.0;

  // f_hz = scale * exp(ln f interpolated in vreg)
  double f_hz(int band, double vreg_v) const { return scale * std::exp(ln_f(band, vreg_v)); }

  // d ln f / d vreg on the segment that holds vreg (the oscillator gain per volt)
  double dlnf_dv(int band, double vreg_v) const {
    const size_t i = segment(vreg_v);
    const auto& y = ln_f_.at(band);
    return (y[i + 1] - y[i]) / (vreg_v_[i + 1] - vreg_v_[i]);
  }

  // The vreg at which band runs f_hz (inverse of f_hz, on the same interpolation); NaN if the
  // band's curve does not reach it within the table extended by 0.1 V at each end.
  double vreg_for(int band, double f_hz_target) const {
    double lo = vreg_v_.front() - 0.1, hi = vreg_v_.back() + 0.1;
    if ((f_hz(band, lo) - f_hz_target) * (f_hz(band, hi) - f_hz_target) > 0) return NAN;
    for (int i = 0; i < 60; ++i) {
      const double mid = 0.5 * (lo + hi);
      if ((f_hz(band, mid) < f_hz_target) == (f_hz(band, lo) < f_hz_target)) lo = mid; else hi = mid;
    }
    return 0.5 * (lo + hi);
  }

 private:
  size_t segment(double v) const {
    size_t i = 0;
    while (i + 2 < vreg_v_.size() && v > vreg_v_[i + 1]) ++i;
    return i;
  }
  double ln_f(int band, double v) const {
    const size_t i = segment(v);
    const auto& y = ln_f_.at(band);
    const double w = (v - vreg_v_[i]) / (vreg_v_[i + 1] - vreg_v_[i]);
    return y[i] + w * (y[i + 1] - y[i]);
  }
  std::vector<double> vreg_v_;
  std::vector<std::vector<double>> ln_f_;
};
