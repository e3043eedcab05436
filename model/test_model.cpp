// Tests of the model's blocks and of its jitter measurement, each on a case with a known answer
// (a factor of 2, a swapped sign or edge must fail), and of the parameter file's refusals.
// Built and run by `make model-test` (no Verilator needed: the logic is not part of these tests).
#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>
#include <string>

#include "detector.h"
#include "jitter.h"
#include "linalg.h"
#include "loopfilter.h"
#include "noise.h"
#include "params.h"
#include "pump.h"
#include "refpath.h"
#include "regulator.h"
#include "ring.h"

static int failed = 0;
#define CHECK(cond)                                                \
  do {                                                             \
    if (!(cond)) {                                                 \
      std::printf("FAIL %s:%d: %s\n", __FILE__, __LINE__, #cond); \
      ++failed;                                                    \
    }                                                              \
  } while (0)
static bool near(double a, double b, double tol) { return std::fabs(a - b) <= tol; }

// The lock-state tables of the test file (ps in the comments): bands 4, 16, 28; at band 16 the waits -10,
// 0, 20 and mux 40 + 0.05 w, D 1 + 0.04 w (so 1 ps at wait 0: halfper_d_s), skew -1 + 0.02 w (skew_e16_s
// at wait 0), shift 0.5 - 0.01 w; band 4 holds mux 30, D -0.5 (two waits, -5 and 5), band 28 mux 50 + 0.1 w,
// D 3 (waits -20, 0, 30); skew and shift as band 16's at band 4, twice them at band 28.
static std::string inj_text() {
  return "inj_band = 4 16 28\n"
         "inj_wait_s_b04 = -5e-12 5e-12\ninj_mux_s_b04 = 30e-12 30e-12\ninj_d_s_b04 = -0.5e-12 -0.5e-12\n"
         "inj_skew_s_b04 = -1.1e-12 -0.9e-12\ninj_shift_s_b04 = 0.55e-12 0.45e-12\n"
         "inj_wait_s_b16 = -10e-12 0 20e-12\ninj_mux_s_b16 = 39.5e-12 40e-12 41e-12\n"
         "inj_d_s_b16 = 0.6e-12 1e-12 1.8e-12\ninj_skew_s_b16 = -1.2e-12 -1e-12 -0.6e-12\n"
         "inj_shift_s_b16 = 0.6e-12 0.5e-12 0.3e-12\n"
         "inj_wait_s_b28 = -20e-12 0 30e-12\ninj_mux_s_b28 = 48e-12 50e-12 53e-12\n"
         "inj_d_s_b28 = 3e-12 3e-12 3e-12\ninj_skew_s_b28 = -2.8e-12 -2e-12 -0.8e-12\n"
         "inj_shift_s_b28 = 1.4e-12 1e-12 0.4e-12\n";
}

static std::string params_text(double f16_040 = 4.0e9) {
  std::ostringstream s;
  s.precision(17);
  s << "corner = tt\nvdd_v = 0.7\ntemp_c = 25\nf_ref_hz = 250e6\nring_vreg_v = 0.30 0.40 0.50\n";
  for (int b = 0; b < 32; ++b) {
    const double f = f16_040 * (1 + 0.04 * 16) / (1 + 0.04 * b);
    s << "ring_f_hz_b" << (b < 10 ? "0" : "") << b << " = " << f * std::exp(-0.3) << " " << f << " "
      << f * std::exp(0.3) << "\n";
  }
  s << "trim_lsb_s = 1.5e-12\ntrim_path_fb = 1\nskew_e16_s = -1e-12\nrefd_width_s = 250e-12\nhalfper_d_s = 1e-12\n"
       "fb_shift16_s = 0.5e-12\n"
       "win_timeout_s = 6e-9\npfd_trst_s = 25e-12\npfd_tau0_s = 2e-12\npfd_lt_lsb_s = 1.5e-12\n"
       "pfd_sign_zero_s = 4e-12\npfd_sign_zero_after0_s = 4e-12\npfd_wide_s = 60e-12\nicp_up_a = 20e-6\nicp_dn_a = 20e-6\n"
       "lf_c1_f = 3.2e-12\nlf_c1b_f = 2e-12\nlf_r_ohm = 7e3\nlf_c2_f = 0.8e-12\nlf_rsw_ohm = 400\n"
       "vpre_v = 0.43\nvtop_v = 0.49\nvbot_v = 0.33\nldo_bw_hz = 100e6\nldo_pm_deg = 65\nldo_psrr_db_100m = 40\n"
       "ldo_psrr_db_lf = 34\nldo_offset_v = 0\nnoise_ring_sigma_c_s = 50e-15\nnoise_ring_hm1 = 1e-14\n"
       "noise_ldo_white_v2_hz = 1e-16\nnoise_ldo_hm1_v2 = 1e-12\nnoise_cp_white_a2_hz = 1e-23\n"
       "noise_ref_sigma_s = 50e-15\n";
  s << inj_text();
  return s.str();
}

static bool refuses(const std::string& text) {
  try {
    Params::parse(text, "test");
  } catch (const std::runtime_error&) {
    return true;
  }
  return false;
}

static void test_params() {
  const std::string good = params_text();
  const Params p = Params::parse(good, "test");
  CHECK(near(p.get("icp_up_a"), 20e-6, 1e-18));
  CHECK(p.corner() == "tt");
  CHECK(refuses(good + "unknown_key = 1\n"));                                      // unknown key
  CHECK(refuses(good.substr(0, good.find("noise_ref_sigma_s"))));                  // missing key
  std::string no_lf = good;
  no_lf.erase(no_lf.find("ldo_psrr_db_lf = 34\n"), 20);
  CHECK(no_lf.find("ldo_psrr_db_lf") == std::string::npos && refuses(no_lf));      // the supply step's key
  std::string nan = good;
  nan.replace(nan.find("icp_dn_a = 20e-6"), 16, "icp_dn_a = nan");
  CHECK(refuses(nan));                                                             // not finite
  std::string garbled = good;
  garbled.replace(garbled.find("icp_dn_a = 20e-6"), 16, "icp_dn_a = 2x-6");
  CHECK(refuses(garbled));                                                         // garbled
  std::string shortlist = good;
  shortlist.replace(shortlist.find("ring_vreg_v = 0.30 0.40 0.50"), 28, "ring_vreg_v = 0.30 0.40 0.50 0.6");
  CHECK(refuses(shortlist));                                                       // table length
  CHECK(refuses(good + "icp_up_a = 1\n"));                                         // given twice
  // the lock-state tables
  auto with = [&](const std::string& from, const std::string& to) {
    std::string t = good;
    t.replace(t.find(from), from.size(), to);
    return t;
  };
  CHECK(refuses(good + "inj_mux_s_b05 = 1e-12 2e-12\n"));                        // a band not in inj_band
  CHECK(refuses(with("inj_d_s_b16 = 0.6e-12 1e-12 1.8e-12\n", "")));               // a band's table missing
  CHECK(refuses(with("inj_wait_s_b16 = -10e-12 0 20e-12", "inj_wait_s_b16 = -10e-12 20e-12 0")));   // not rising
  CHECK(refuses(with("inj_wait_s_b04 = -5e-12 5e-12", "inj_wait_s_b04 = 1e-12 5e-12")));   // no wait 0
  CHECK(refuses(with("inj_mux_s_b16 = 39.5e-12 40e-12 41e-12", "inj_mux_s_b16 = 39.5e-12 40e-12")));  // length
  CHECK(refuses(with("inj_mux_s_b16 = 39.5e-12 40e-12 41e-12", "inj_mux_s_b16 = 39.5e-12 40e-12 50e-12")));  // slope
  CHECK(refuses(with("inj_band = 4 16 28", "inj_band = 4 28 16")));                // bands not rising
  CHECK(refuses(with("inj_band = 4 16 28", "inj_band = 20 28")));                   // band 16 outside
  CHECK(refuses(with("trim_path_fb = 1", "trim_path_fb = 2")));                    // a path is 0 or 1
  CHECK(refuses(with("inj_skew_s_b28 = -2.8e-12 -2e-12 -0.8e-12", "inj_skew_s_b28 = -2.8e-12 x -0.8e-12")));
}

// The tables' interpolation: linear in the wait within a band, held past its first and last wait; linear
// in band between table bands, held past the ends.
static void test_inj_table() {
  const Params p = Params::parse(params_text(), "test");
  const InjTable t(p);
  using F = InjTable;
  CHECK(near(t.at(F::kMux, 16, 0.0), 40e-12, 1e-18));                        // a point of the table
  CHECK(near(t.at(F::kMux, 16, 10e-12), 40.5e-12, 1e-18));                   // between two waits
  CHECK(near(t.at(F::kMux, 16, -5e-12), 39.75e-12, 1e-18));                  // the other side of 0
  CHECK(near(t.at(F::kMux, 16, 100e-12), 41e-12, 1e-18));                    // held past the last wait
  CHECK(near(t.at(F::kMux, 16, -1e-9), 39.5e-12, 1e-18));                    // and before the first
  CHECK(near(t.at(F::kD, 10, 0.0), 0.25e-12, 1e-18));                        // midway between bands 4 and 16
  CHECK(near(t.at(F::kD, 22, 10e-12), 0.5 * (1.4e-12 + 3e-12), 1e-18));      // between 16 and 28, at a wait
  CHECK(near(t.at(F::kMux, 1, 0.0), 30e-12, 1e-18));                         // held below the first band
  CHECK(near(t.at(F::kMux, 31, 30e-12), 53e-12, 1e-18));                     // and above the last
  CHECK(near(t.at(F::kShift, 28, 15e-12), 0.7e-12, 1e-18));                  // falling with the wait: sign kept
  CHECK(near(t.at(F::kSkew, 16, 20e-12), -0.6e-12, 1e-18));
}

// The wait -> injected edge and D path: refd, then t_inj = t_refd + g(w), w = t_inj - t_nat, with
// g(w) = mux(0) + [skew - shift](w) - [skew - shift](0). At band 16, for w in 0..20 ps: skew - shift =
// -1.5 + 0.03 w (ps), so g = 40 + 0.03 w and w = (t_refd + 40 ps - t_nat) / 0.97; D(w) = 1 + 0.04 w.
static void test_wait_to_d() {
  const Params p = Params::parse(params_text(), "test");
  const RefPath r(p);
  // refd after refp: skew(0) - shift(0) - mux(0) = -1 - 0.5 - 40 ps (the trim on the fb path: no code term)
  CHECK(near(r.refd_offset_s(16, 16), -41.5e-12, 1e-18));
  CHECK(near(r.refd_offset_s(16, 20), -41.5e-12, 1e-18));
  CHECK(near(r.fb_trim_s(20), 6e-12, 1e-18));                                // 4 codes of 1.5 ps, on fb
  CHECK(near(r.fb_trim_s(12), -6e-12, 1e-18));
  const double t_nat = 1e-9, t_refd = t_nat - 30e-12;                        // refd 30 ps before the natural edge
  double w = NAN;
  const double t_inj = r.inject_s(16, t_refd, t_nat, &w);
  const double w_known = 10e-12 / 0.97;                                      // (-30 + 40) ps / 0.97
  CHECK(near(w, w_known, 1e-17));
  CHECK(near(t_inj, t_nat + w_known, 1e-17));
  CHECK(near(r.d_s(16, w), 1e-12 + 0.04 * w_known, 1e-18));                 // D at that wait
  CHECK(r.d_s(16, w) > r.d_s(16, 0.0));                                      // longer wait, longer D (sign)
  // refd later than the natural edge by more than the mux delay: a wait past the table's last (20 ps)
  const double t_late = r.inject_s(16, t_nat + 5e-12, t_nat, &w);
  CHECK(near(w, 5e-12 + 40e-12 + 0.03 * 20e-12, 1e-17) && near(t_late, t_nat + w, 1e-17));
  CHECK(near(r.d_s(16, w), 1.8e-12, 1e-18));                                 // D held at the last wait
  CHECK(near(r.shift_s(28, 0.0), 1e-12, 1e-18));
  // a case's skew_e16_s and halfper_d_s move every band and wait by their change from the tables' own
  Params q = Params::parse(params_text(), "test");
  q.set("halfper_d_s", 3e-12);
  q.set("skew_e16_s", 1e-12);
  q.set("fb_shift16_s", 0.0);
  const RefPath rq(q);
  CHECK(near(rq.shift_s(28, 0.0), 0.5e-12, 1e-18) && near(rq.shift_s(16, 20e-12), -0.2e-12, 1e-18));
  CHECK(near(rq.d_s(28, 0.0), 5e-12, 1e-18) && near(rq.d_s(4, 0.0), 1.5e-12, 1e-18));
  CHECK(near(rq.skew(16, 20e-12), 1.4e-12, 1e-18));
  CHECK(near(rq.refd_offset_s(16, 16), -39.5e-12 + 0.5e-12, 1e-18));   // skew - shift - mux at 0: 2 + 0 - 40
  // the trim on the refd path: refd moves by its step a code, fb not at all
  q.set("trim_path_fb", 0);
  const RefPath rr(q);
  CHECK(near(rr.refd_offset_s(16, 20), -39e-12 + 6e-12, 1e-18) && rr.fb_trim_s(20) == 0.0);
}

static void test_ring() {
  const Params p = Params::parse(params_text(), "test");
  Ring r(p);
  CHECK(near(r.f_hz(16, 0.40), 4.0e9, 1.0));                           // a grid point exactly
  CHECK(near(r.f_hz(16, 0.35), 4.0e9 * std::exp(-0.15), 1e3));         // ln f linear between points
  CHECK(near(r.dlnf_dv(16, 0.45), 3.0, 1e-9));                          // 0.3 per 0.1 V
  CHECK(r.f_hz(0, 0.4) > r.f_hz(31, 0.4));                              // band 0 the fastest
  CHECK(near(r.vreg_for(16, 4.0e9 * std::exp(0.06)), 0.42, 1e-9));      // the inverse
  r.scale = 0.5;
  CHECK(near(r.f_hz(16, 0.40), 2.0e9, 1.0));
}

static void test_detector_and_pump() {
  const Params p = Params::parse(params_text(), "test");
  Detector d(p);
  Pump pump(p);
  // lock point: net charge zero at tau0(ltrim), up-dominant (ring slow) above it
  for (int lt : {0, 16, 31}) {
    const double t0 = d.lock_point_s(lt);
    const auto at = d.pair(t0, lt), late = d.pair(t0 + 10e-12, lt), early = d.pair(t0 - 10e-12, lt);
    CHECK(near(pump.charge_c(at.w_up_s, at.w_dn_s), 0.0, 1e-22));
    CHECK(near(pump.charge_c(late.w_up_s, late.w_dn_s), 20e-6 * 10e-12, 1e-21));   // +, not 2x
    CHECK(near(pump.charge_c(early.w_up_s, early.w_dn_s), -20e-6 * 10e-12, 1e-21));
  }
  CHECK(near(d.lock_point_s(31) - d.lock_point_s(0), 31 * 1.5e-12, 1e-18));
  // sign: 1 for fb earlier than the sign flop's zero (4 ps), on the undelayed pair
  CHECK(d.pair(3.9e-12, 16).sign && !d.pair(4.1e-12, 16).sign);
  CHECK(d.pair(3.9e-12, 0).sign == d.pair(3.9e-12, 31).sign);
  // the flop's history: decision point 4 ps after a 1, -2 ps after a 0; swept up it changes between 3.5 and
  // 4.5 ps, swept down between -1.5 and -2.5 ps, and a refp without fb leaves it at 0
  Params h = p;
  h.set("pfd_sign_zero_after0_s", -2e-12);
  Detector dh(h);
  CHECK(!dh.last_sign() && near(dh.sign_zero_s(), -2e-12, 1e-18));
  CHECK(dh.pair(-2.5e-12, 16).sign && near(dh.sign_zero_s(), 4e-12, 1e-18));
  CHECK(dh.pair(3.5e-12, 16).sign && !dh.pair(4.5e-12, 16).sign);
  CHECK(!dh.pair(3.5e-12, 16).sign && !dh.pair(-1.5e-12, 16).sign && dh.pair(-2.5e-12, 16).sign);
  CHECK(dh.pair(0.0, 16).sign && !dh.refp_alone(2e-9).sign && !dh.pair(0.0, 16).sign);
  // wide: 60 ps of pulse, both signs
  CHECK(!d.pair(2e-12 + 20e-12, 16).wide && d.pair(2e-12 + 50e-12, 16).wide && d.pair(2e-12 - 50e-12, 16).wide);
}

static void test_filter() {
  const Params p = Params::parse(params_text(), "test");
  LoopFilter lf(p);
  lf.preset(0.4);
  lf.charge(4e-15);  // 4 fC onto 4 pF: +1 mV once shared
  lf.advance(1e-6);
  CHECK(near(lf.vctrl(), 0.401, 1e-7));
  LoopFilter cal(p);
  cal.preset(0.4);
  cal.set_cal(true);  // C1b out: 2 pF left, +2 mV
  cal.charge(4e-15);
  cal.advance(1e-6);
  CHECK(near(cal.vctrl(), 0.402, 1e-7));
  cal.set_cal(false);  // C1b back at 0.4 V: charge sharing back to +1 mV
  cal.advance(1e-6);
  CHECK(near(cal.vctrl(), 0.401, 1e-7));
  // the R-C2 pole: vctrl lags vcp by R C1a C2 / (C1a + C2) ~ 1.9 ns; after 1 ns it is still short
  LoopFilter step(p);
  step.preset(0.4);
  step.charge(4e-15);
  step.advance(1e-9);
  CHECK(step.vctrl() > 0.4 && step.vctrl() < 0.401 && step.vcp() > 0.401);
}

static void test_expm_and_regulator() {
  Mat3 a{};
  a[0][0] = -2.0;
  a[1][2] = 1.0;
  a[2][1] = -1.0;  // a rotation in (1, 2)
  const Mat3 e = expm(a, 1.0);
  CHECK(near(e[0][0], std::exp(-2.0), 1e-12));
  CHECK(near(e[1][1], std::cos(1.0), 1e-12) && near(e[1][2], std::sin(1.0), 1e-12));
  CHECK(near(Regulator::zeta_from_pm(65.16), 0.70, 0.003));  // zeta 0.7 gives 65.16 deg
  const Params p = Params::parse(params_text(), "test");
  Regulator r(p);
  // closed-loop step: settles to the input; at 1/(bw) it is well on the way but not there
  r.settle(0.40);
  r.advance(50e-9, 0.41);
  CHECK(near(r.vreg(), 0.41, 1e-6));
  Regulator q(p);
  q.settle(0.40);
  q.advance(3.2e-9, 0.41);  // wn t = 2 at 100 MHz, zeta 0.7: 0.72 of the step (wn t = 1 or 4: 0.30, 1.04)
  CHECK(q.vreg() > 0.4068 && q.vreg() < 0.4076);
  // a supply step reaches vreg through the 1 MHz rejection (34 dB: 0.01995 of it), not the 100 MHz
  // one (40 dB: 0.01), with its sign, once the loop has settled; vctrl held
  for (double dv : {0.1, -0.1}) {
    Regulator s(p);
    s.settle(0.40);
    s.supply_dv = dv;
    s.advance(50e-9, 0.40);
    CHECK(near(s.vreg(), 0.40 + dv * std::pow(10.0, -34.0 / 20), 1e-6));
  }
  Regulator s(p);
  s.settle(0.40);
  s.supply_dv = 0.1;
  s.advance(3.2e-9, 0.40);  // through H: 0.72 of its share at wn t = 2, as a vctrl step
  CHECK(s.vreg() > 0.40 + 0.68 * 0.1 * 0.01995 && s.vreg() < 0.40 + 0.76 * 0.1 * 0.01995);
}

static void test_jitter_measure() {
  const double fs = 4e9;
  const size_t n = size_t(1) << 20, seg = size_t(1) << 19;  // 7.6 kHz bins: the band starts at 10 kHz
  std::vector<double> t(n);
  // a 1 ps sine of deviation at 1 MHz on a 4 GHz grid: 0.707 ps rms in 10 kHz-100 MHz
  for (size_t i = 0; i < n; ++i) t[i] = i / fs + 1e-12 * std::sin(2 * M_PI * 1e6 * i / fs);
  Spectrum s = welch(grid_deviation(t), fs, seg);
  CHECK(near(s.rms_s(10e3, 100e6) * 1e12, 0.7071, 0.03));
  // 2 ps at 200 MHz is out of band: almost nothing in 10 kHz-100 MHz, but all of it in 10 kHz-1 GHz
  for (size_t i = 0; i < n; ++i) t[i] = i / fs + 2e-12 * std::sin(2 * M_PI * 200e6 * i / fs);
  s = welch(grid_deviation(t), fs, seg);
  CHECK(s.rms_s(10e3, 100e6) < 0.05e-12);
  CHECK(near(s.rms_s(10e3, 1e9) * 1e12, 1.414, 0.06));
  // white deviation of 0.5 ps rms over the whole band, a drift removed by the grid fit
  Rng rng(3);
  for (size_t i = 0; i < n; ++i) t[i] = i / (fs * (1 + 1e-6)) + 0.5e-12 * rng.normal();
  s = welch(grid_deviation(t), fs, seg);
  CHECK(near(s.rms_s(s.f_hz[1], fs / 2) * 1e12, 0.5, 0.02));
  bool threw = false;
  try {
    welch(std::vector<double>(100, 0.0), fs, size_t(1) << 16);
  } catch (const std::runtime_error&) {
    threw = true;
  }
  CHECK(threw);  // a record shorter than a segment
}

static void test_flicker() {
  // S(f) = h / f: the variance between two frequencies is h ln(f2 / f1)
  Rng rng(5);
  Flicker fl(1e-12, 1e3, 1e8, 2);
  fl.start(rng);
  const double dt = 1e-9;
  const size_t n = size_t(1) << 20;
  std::vector<double> t(n);
  double acc = 0;
  for (size_t i = 0; i < n; ++i) t[i] = (acc += 0.0) + i * dt + fl.advance(dt, rng) * 1e-12 / 1e-6;
  // the process itself (not its integral) as a time deviation of scale 1e-6: S_x = h / f * 1e-12
  std::vector<double> x(n);
  for (size_t i = 0; i < n; ++i) x[i] = t[i] - i * dt;
  const Spectrum s = welch(x, 1 / dt, size_t(1) << 16);
  const double var = std::pow(s.rms_s(1e5, 1e7), 2);
  CHECK(near(var / (1e-12 * 1e-12 * std::log(100.0)), 1.0, 0.25));
}

int main() {
  test_params();
  test_inj_table();
  test_wait_to_d();
  test_ring();
  test_detector_and_pump();
  test_filter();
  test_expm_and_regulator();
  test_jitter_measure();
  test_flicker();
  std::printf("model tests: %d failed\n", failed);
  return failed ? 1 : 0;
}
