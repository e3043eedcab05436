// Noise: every random source of the loop, seeded so that a run repeats, each one switchable so that
// the jitter can be split by source. Parameters are the model bench's (device noise from .noise at the
// blocks' bias points, the ring's through its impulse sensitivity function); PSDs are one-sided.
//   ring thermal:  each ring period gets a white draw of sigma_c (noise_ring_sigma_c_s)
//   ring flicker:  fractional frequency y with S_y(f) = h_-1 / f (noise_ring_hm1)
//   regulator:     vreg noise with S_v(f) = white + h_v / f (noise_ldo_white_v2_hz, noise_ldo_hm1_v2);
//                  the model needs its integral over each interval dt: the white part's has variance
//                  S dt / 2, the flicker part's is its (slow) value times dt
//   pump:          charge noise var(Q) = S_i / 2 * t_on (in Pump)
//   filter:        R's thermal noise (in LoopFilter), 4kT/R
//   reference:     each injected edge gets a white draw of noise_ref_sigma_s
// A 1/f process is a sum of Lorentzians, two a decade from 100 Hz to 100 MHz, each an exact
// Ornstein-Uhlenbeck update; with poles a factor r apart, variance h ln(r) each gives S(f) = h / f.
#pragma once
#include <cmath>
#include <cstdint>
#include <vector>

#include "params.h"

class Rng {  // splitmix64 with Box-Muller: the same numbers on every machine and compiler
 public:
  explicit Rng(uint64_t seed) : s_(seed) {}
  double uniform() {
    uint64_t z = (s_ += 0x9e3779b97f4a7c15ULL);
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
    z ^= z >> 31;
    return ((z >> 11) + 0.5) * (1.0 / 9007199254740992.0);
  }
  double normal() {
    if (have_) {
      have_ = false;
      return spare_;
    }
    const double u1 = uniform(), u2 = uniform();
    const double r = std::sqrt(-2 * std::log(u1));
    spare_ = r * std::sin(2 * M_PI * u2);
    have_ = true;
    return r * std::cos(2 * M_PI * u2);
  }

 private:
  uint64_t s_;
  bool have_ = false;
  double spare_ = 0;
};

class Flicker {  // x(t) with one-sided S_x(f) = h / f between f_lo and f_hi
 public:
  Flicker(double h, double f_lo = 100.0, double f_hi = 100e6, int per_decade = 2) {
    const double r = std::pow(10.0, 1.0 / per_decade);
    for (double f = f_lo; f <= f_hi * 1.0001; f *= r) {
      tau_s_.push_back(1 / (2 * M_PI * f));
      var_.push_back(h * std::log(r));
      x_.push_back(0.0);
    }
  }
  void start(Rng& rng) {  // each pole from its stationary distribution
    for (size_t i = 0; i < x_.size(); ++i) x_[i] = std::sqrt(var_[i]) * rng.normal();
  }
  double advance(double dt, Rng& rng) {
    double sum = 0;
    for (size_t i = 0; i < x_.size(); ++i) {
      const double a = std::exp(-dt / tau_s_[i]);
      x_[i] = a * x_[i] + std::sqrt(var_[i] * (1 - a * a)) * rng.normal();
      sum += x_[i];
    }
    return sum;
  }

 private:
  std::vector<double> tau_s_, var_, x_;
};

struct NoiseSwitches {
  bool ring_thermal = true, ring_flicker = true, ldo = true, pump = true, filter = true, ref = true;
  static NoiseSwitches none() { return {false, false, false, false, false, false}; }
};

class Noise {
 public:
  Noise(const Params& p, uint64_t seed, NoiseSwitches on)
      : on(on),
        rng(seed),
        sigma_c_s(p.get("noise_ring_sigma_c_s")),
        ldo_white_v2_hz(p.get("noise_ldo_white_v2_hz")),
        ref_sigma_s(p.get("noise_ref_sigma_s")),
        temp_k(p.get("temp_c") + 273.15),
        ring_y_(p.get("noise_ring_hm1")),
        ldo_v_(p.get("noise_ldo_hm1_v2")) {
    ring_y_.start(rng);
    ldo_v_.start(rng);
  }
  double ring_period_jitter() { return on.ring_thermal ? sigma_c_s * rng.normal() : 0.0; }
  // integral of the ring's fractional frequency noise y over dt
  double ring_y_int(double dt) { return on.ring_flicker && dt > 0 ? ring_y_.advance(dt, rng) * dt : 0.0; }
  // integral of the regulator's output noise over dt (V s)
  double ldo_v_int(double dt) {
    if (!on.ldo || dt <= 0) return 0.0;
    return ldo_v_.advance(dt, rng) * dt + std::sqrt(ldo_white_v2_hz * dt / 2) * rng.normal();
  }
  double ref_jitter() { return on.ref ? ref_sigma_s * rng.normal() : 0.0; }
  double r_charge(double dt, double r_ohm) {
    const double kb = 1.380649e-23;
    return on.filter && dt > 0 ? std::sqrt(2 * kb * temp_k * dt / r_ohm) * rng.normal() : 0.0;
  }
  double pump_charge(double sigma_q) { return on.pump ? sigma_q * rng.normal() : 0.0; }

  NoiseSwitches on;
  Rng rng;
  double sigma_c_s, ldo_white_v2_hz, ref_sigma_s, temp_k;

 private:
  Flicker ring_y_, ldo_v_;
};
