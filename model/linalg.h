// Mat3: the 3x3 matrix exponential that moves the filter and the regulator exactly between events
// (x(t + dt) = exp(A dt) x(t) for x' = A x), by scaling and squaring a 12-term Taylor series.
#pragma once
#include <array>
#include <cmath>

using Vec3 = std::array<double, 3>;
using Mat3 = std::array<std::array<double, 3>, 3>;

inline Mat3 mat_mul(const Mat3& a, const Mat3& b) {
  Mat3 c{};
  for (int i = 0; i < 3; ++i)
    for (int j = 0; j < 3; ++j)
      for (int k = 0; k < 3; ++k) c[i][j] += a[i][k] * b[k][j];
  return c;
}

inline Vec3 mat_vec(const Mat3& a, const Vec3& x) {
  Vec3 y{};
  for (int i = 0; i < 3; ++i)
    for (int k = 0; k < 3; ++k) y[i] += a[i][k] * x[k];
  return y;
}

inline Mat3 expm(const Mat3& a, double dt) {
  double norm = 0;
  for (const auto& row : a)
    for (double v : row) norm = std::fmax(norm, std::fabs(v) * dt);
  int squarings = 0;
  while (norm > 0.25) {
    norm /= 2;
    ++squarings;
  }
  const double h = dt / std::ldexp(1.0, squarings);
  Mat3 term{}, sum{};
  for (int i = 0; i < 3; ++i) term[i][i] = sum[i][i] = 1.0;
  for (int k = 1; k <= 12; ++k) {
    Mat3 next = mat_mul(term, a);
    for (auto& row : next)
      for (double& v : row) v *= h / k;
    term = next;
    for (int i = 0; i < 3; ++i)
      for (int j = 0; j < 3; ++j) sum[i][j] += term[i][j];
  }
  for (int s = 0; s < squarings; ++s) sum = mat_mul(sum, sum);
  return sum;
}
