// RefPath: the reference path (refbuf, pulse) and the injected edge in the lock state, from the model
// bench's lock decks (design review M2, M5): the ring at each table band's lock state, injecting at set
// waits, and one skip cycle.
//
// The wait w is how long the ring waited for refd: the injected edge less the ring's natural edge, which
// is the model's injected-edge error e. At each table band b the tables give, by wait:
//   mux(b, w)    refd -> x1
//   D(b, w)      the half-period after the injected edge less the free one
//   skew(b, w)   e + tau at trim 16 in an injecting cycle: the injected edge against fb and refp as the
//                detector sees them
//   shift(b, w)  fb's delay in an injecting cycle less in a skip cycle (seli's rise moves x3)
// A value at (band, w): linear in w between the band's two measured waits around w and held past the
// first and last, then linear in band between the two table bands around it and held past the ends.
// skew_e16_s, halfper_d_s and fb_shift16_s are the tables' skew, D and shift at band 16, wait 0: a file's
// own values leave the tables as they are, a case that sets one moves every band and wait by the change.
//
// Time frame (the model's): refp rises at t_ref + kCommonDelayS; fb rises at the natural edge t_nat in a
// skip cycle and at t_nat + shift(b, w) in an injecting one, plus trim_lsb_s (trim - 16) where the trim
// sits on the fb path (trim_path_fb = 1; on the refd path it delays refd instead). Then
//   e + tau = skew(b, w) + trim_lsb_s (trim - 16)            (tau = t_fb - t_refp, injecting)
// gives the injected edge t_inj = t_refp + skew(b, w) - shift(b, w) (+ the refd-path trim), and refd
// rises mux(b, 0) before it at w = 0:
//   t_refd - t_refp = skew(b, 0) - shift(b, 0) - mux(b, 0)  (+ trim_lsb_s (trim - 16), refd path)
//   t_inj = t_refd + g(b, w),  g(b, w) = mux(b, 0) + [skew - shift](b, w) - [skew - shift](b, 0)
// with w = t_inj - t_nat: a fixed point (the tables' slopes are a few hundredths), solved by iteration.
// refd stays high for refd_width_s (injection is possible while it is high).
#pragma once
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

#include "params.h"

class InjTable {
 public:
  enum Field { kMux = 0, kD = 1, kSkew = 2, kShift = 3 };

  explicit InjTable(const Params& p) {
    for (double b : p.list("inj_band")) bands_.push_back(b);
    static const char* names[4] = {"inj_mux_s", "inj_d_s", "inj_skew_s", "inj_shift_s"};
    for (double b : bands_) {
      const std::string tag = Params::band_suffix(int(b));
      waits_.push_back(p.list("inj_wait_s" + tag));
      for (int f = 0; f < 4; ++f) vals_[f].push_back(p.list(names[f] + tag));
    }
  }

  // y at v: linear between the two points of x (rising) around v, held past the ends
  static double interp(const std::vector<double>& x, const std::vector<double>& y, double v) {
    if (x.empty() || x.size() != y.size()) throw std::runtime_error("interp: no table");
    if (v <= x.front()) return y.front();
    if (v >= x.back()) return y.back();
    size_t i = 1;
    while (x[i] < v) ++i;
    const double w = (v - x[i - 1]) / (x[i] - x[i - 1]);
    return y[i - 1] + w * (y[i] - y[i - 1]);
  }

  // the field at a band and wait: at the wait in each table band, then linear between the bands
  double at(Field f, double band, double w) const {
    std::vector<double> by_band;
    for (size_t i = 0; i < bands_.size(); ++i) by_band.push_back(interp(waits_[i], vals_[f][i], w));
    return interp(bands_, by_band, band);
  }

 private:
  std::vector<double> bands_;
  std::vector<std::vector<double>> waits_;
  std::vector<std::vector<double>> vals_[4];
};

class RefPath {
 public:
  // refbuf's delay common to refp and refd (a time origin only: it cancels in tau and e); it keeps every
  // refd edge after the reference edge that makes it, whatever the sign of the offsets
  static constexpr double kCommonDelayS = 200e-12;

  explicit RefPath(const Params& p)
      : table_(p),
        lsb_s_(p.get("trim_lsb_s")),
        width_s_(p.get("refd_width_s")),
        trim_on_fb_(p.get("trim_path_fb") > 0.5),
        skew_off_s_(p.get("skew_e16_s") - table_.at(InjTable::kSkew, 16, 0.0)),
        d_off_s_(p.get("halfper_d_s") - table_.at(InjTable::kD, 16, 0.0)),
        shift_off_s_(p.get("fb_shift16_s") - table_.at(InjTable::kShift, 16, 0.0)) {}

  // t_refd - t_refp
  double refd_offset_s(int band, int trim) const {
    return skew(band, 0.0) - shift_s(band, 0.0) - table_.at(InjTable::kMux, band, 0.0) +
           (trim_on_fb_ ? 0.0 : lsb_s_ * (trim - 16));
  }

  // the injected edge for refd rising at t_refd and the natural edge at t_nat: t_inj = t_refd + g(b, w),
  // w = t_inj - t_nat (the fixed point; wait_out gets w)
  double inject_s(int band, double t_refd, double t_nat, double* wait_out = nullptr) const {
    const double base = skew(band, 0.0) - shift_s(band, 0.0);
    auto g = [&](double w) { return table_.at(InjTable::kMux, band, 0.0) + skew(band, w) - shift_s(band, w) - base; };
    double w = t_refd + g(0.0) - t_nat;
    for (int i = 0; i < 100; ++i) {
      const double next = t_refd + g(w) - t_nat;
      if (std::fabs(next - w) < 1e-17) {
        w = next;
        if (wait_out) *wait_out = w;
        return t_nat + w;
      }
      w = next;
    }
    throw std::runtime_error("the injected edge's wait does not converge (a table's slope near 1)");
  }

  double d_s(int band, double w) const { return table_.at(InjTable::kD, band, w) + d_off_s_; }
  double shift_s(int band, double w) const { return table_.at(InjTable::kShift, band, w) + shift_off_s_; }
  double skew(int band, double w) const { return table_.at(InjTable::kSkew, band, w) + skew_off_s_; }
  double mux_s(int band, double w) const { return table_.at(InjTable::kMux, band, w); }
  // the trim's delay of fb's edge into the detector (0 where the trim sits on the refd path)
  double fb_trim_s(int trim) const { return trim_on_fb_ ? lsb_s_ * (trim - 16) : 0.0; }
  double width_s() const { return width_s_; }
  double lsb_s() const { return lsb_s_; }
  bool trim_on_fb() const { return trim_on_fb_; }

 private:
  InjTable table_;
  double lsb_s_, width_s_;
  bool trim_on_fb_;
  double skew_off_s_, d_off_s_, shift_off_s_;
};
