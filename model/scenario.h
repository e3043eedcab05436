// Scenario: the starts that the model bench and the logic bench run (the architecture plan's Lock row:
// every start phase and band residual 0 to the largest band step at N = 10, 13, 16).
//   The band the search should keep at the preset: the slowest band with f(band, vpre) >= N f_ref.
//   A band residual r is set by scaling the whole ring: scale = N f_ref (1 + r) / f(kept band, vpre).
#pragma once
#include <cmath>

#include "params.h"
#include "ring.h"

inline int kept_band(const Ring& ring, double vpre, double f_target) {
  int kept = -1;
  for (int b = 0; b < 32; ++b)
    if (ring.f_hz(b, vpre) >= f_target) kept = b;
  return kept;  // -1: no band reaches the target at the preset
}

inline double largest_step(const Ring& ring, double vpre) {  // max over b of f_b / f_b+1 - 1
  double worst = 0;
  for (int b = 0; b < 31; ++b) worst = std::fmax(worst, ring.f_hz(b, vpre) / ring.f_hz(b + 1, vpre) - 1);
  return worst;
}

inline double scale_for_residual(const Params& p, int n, double residual) {
  Ring ring(p);
  const double target = n * p.get("f_ref_hz");
  int b = kept_band(ring, p.get("vpre_v"), target);
  if (b < 0) b = 0;
  return target * (1 + residual) / ring.f_hz(b, p.get("vpre_v"));
}
