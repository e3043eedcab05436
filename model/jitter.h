// Jitter: the output edges' deviation from the ideal grid, its spectrum and its integral.
//   x_n = t_n - (t_0 + n T_out), less its straight-line fit (the mean frequency in lock), T_out = T_ref / N;
//   S_x(f) by averaged periodograms (Welch: Hann windows of 2^k samples, half overlap), one-sided,
//   s^2/Hz; phase noise L(f) = 10 log10((2 pi f_out)^2 S_x(f) / 2) dBc/Hz;
//   rms jitter = sqrt(integral of S_x from f_lo to f_hi).
#pragma once
#include <complex>
#include <stdexcept>
#include <vector>

struct Spectrum {
  std::vector<double> f_hz, s_x;  // one-sided PSD of the time deviation, s^2/Hz
  double rms_s(double f_lo, double f_hi) const {
    if (f_hz.size() < 2) throw std::runtime_error("spectrum is empty");
    if (f_lo < f_hz[1] || f_hi > f_hz.back()) throw std::runtime_error("band outside the spectrum");
    const double df = f_hz[1] - f_hz[0];
    double sum = 0;
    for (size_t i = 0; i < f_hz.size(); ++i)
      if (f_hz[i] >= f_lo && f_hz[i] <= f_hi) sum += s_x[i] * df;
    return std::sqrt(sum);
  }
};

inline void fft(std::vector<std::complex<double>>& a) {
  const size_t n = a.size();
  for (size_t i = 1, j = 0; i < n; ++i) {
    size_t bit = n >> 1;
    for (; j & bit; bit >>= 1) j ^= bit;
    j ^= bit;
    if (i < j) std::swap(a[i], a[j]);
  }
  for (size_t len = 2; len <= n; len <<= 1) {
    const double ang = -2 * M_PI / len;
    const std::complex<double> wl(std::cos(ang), std::sin(ang));
    for (size_t i = 0; i < n; i += len) {
      std::complex<double> w(1);
      for (size_t j = 0; j < len / 2; ++j) {
        const auto u = a[i + j], v = a[i + j + len / 2] * w;
        a[i + j] = u + v;
        a[i + j + len / 2] = u - v;
        w *= wl;
      }
    }
  }
}

// Deviations of edges t (one an output period T_out) from their fitted grid.
inline std::vector<double> grid_deviation(const std::vector<double>& t) {
  const size_t n = t.size();
  if (n < 16) throw std::runtime_error("too few edges for a grid");
  double sx = 0, sy = 0, sxx = 0, sxy = 0;
  for (size_t i = 0; i < n; ++i) {
    sx += i;
    sy += t[i];
    sxx += double(i) * i;
    sxy += i * t[i];
  }
  const double slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);
  const double icpt = (sy - slope * sx) / n;
  std::vector<double> x(n);
  for (size_t i = 0; i < n; ++i) x[i] = t[i] - (icpt + slope * i);
  return x;
}

inline Spectrum welch(const std::vector<double>& x, double fs_hz, size_t seg) {
  if (seg < 16 || (seg & (seg - 1))) throw std::runtime_error("segment must be a power of two");
  if (x.size() < seg) throw std::runtime_error("record shorter than one segment");
  std::vector<double> w(seg);
  double wss = 0;
  for (size_t i = 0; i < seg; ++i) {
    w[i] = 0.5 - 0.5 * std::cos(2 * M_PI * i / seg);
    wss += w[i] * w[i];
  }
  Spectrum s;
  s.f_hz.resize(seg / 2 + 1);
  s.s_x.assign(seg / 2 + 1, 0.0);
  for (size_t k = 0; k <= seg / 2; ++k) s.f_hz[k] = k * fs_hz / seg;
  int count = 0;
  std::vector<std::complex<double>> a(seg);
  for (size_t start = 0; start + seg <= x.size(); start += seg / 2) {
    double mean = 0;
    for (size_t i = 0; i < seg; ++i) mean += x[start + i];
    mean /= seg;
    for (size_t i = 0; i < seg; ++i) a[i] = (x[start + i] - mean) * w[i];
    fft(a);
    for (size_t k = 0; k <= seg / 2; ++k) {
      const double scale = (k == 0 || k == seg / 2) ? 1.0 : 2.0;  // one-sided
      s.s_x[k] += scale * std::norm(a[k]) / (fs_hz * wss);
    }
    ++count;
  }
  for (double& v : s.s_x) v /= count;
  return s;
}
