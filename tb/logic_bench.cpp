// The logic bench: the Verilated calibration logic (rtl/) with its loops closed around the event-driven
// loop model (model/), self-checking. Each case is a file tests/cases/NAME.case (what it shows in its
// first comment lines), run over its sweeps; every run of a case is checked against its expectations.
//   mdll_logic_bench [--strict] CASE...   prints one line a case (PASS/FAIL with the failing checks) and
//                                   failures = (cases with a failing run), cases = (cases); with --strict
//                                   it exits 1 when a case fails (an own check of chosen cases)
// A case file that cannot be read, names an unknown key or gives no expectation is an error (exit 1).
//
// Keys (key = value; '#' comments):
//   params      the parameter file, relative to the case (the model bench's, generated per corner)
//   mode        cold (reset, band search, trims, lock) | preset (manual band and trims: lock from preset)
//   n           one N or a list (10 13 16)
//   phases      number of start phases, evenly over a reference period (default 1: phase 0)
//   residual    band residual as a fraction of the largest band step at vpre, one value or a list
//   residual_abs  band residual as a fraction of the target (-0.05: a ring 5 % slow), instead of residual
//   ring_scale_at_floor  the ring scaled so that it runs this ratio of N f_ref at the window's floor
//   set_KEY     a parameter overridden (SI units), e.g. set_halfper_d_s = 3.5e-12
//   sweep_key, sweep_values   one parameter swept over a list (SI units), every value a run
//   ring_scale  every ring frequency times this, in place of a residual (1: the corner's own ring)
//   residual_band  the band whose residual is set (default: the band the search should keep)
//   codes       band trim ltrim for mode preset (default: those a cold start of the same run calibrates)
//   gain_cal    scales both pump currents so that the per-cycle gain in calibration is this value
//   pump_up, pump_dn   scale the pump's currents
//   vc_release_below_vpre   start the filter this many volts under vpre, the preset released
//   ref_stop_us the reference stops;  ref_return_us  it returns (its first edge at or after this time)
//   supply_step_mv, supply_step_at_us   vdd steps by this many mV at this time (through the regulator's
//               1 MHz rejection, ldo_psrr_db_lf)
//   write_at_us, write_addr, write_data  a register write at a time
//   writes      register writes from the start, "addr:data" a word
//   t_stop_us   the run's length (default 20 cold, 6 preset)
// Expectations (checked on every run):
//   expect_lock (0/1), expect_lock_by_us, expect_band, expect_ndiv, expect_inj_en, expect_cp_en,
//   expect_div_running, expect_cal_fail_low, expect_cal_fail_high, expect_trim_sat, expect_error,
//   expect_ref_lost, expect_e_min_ps / expect_e_max_ps (mean e over the last 32 injected cycles),
//   expect_abs_e_at_lock_max_ps (|e| in the cycle the lock flag rises), expect_relock (lock, lost
//   after the write, lock again), expect_trim_decision (1: the injection trim ended on the code an ideal
//   search picks: thr - trim_lsb < e <= thr (+-0.2 ps, what the settle rule leaves), thr = tau0(final
//   ltrim) - sign zero - D, the skip test's threshold)
//   Around a disturbance (the reference's stop to its return, or the supply step's time):
//   expect_status_ref_lost (0/1: status.ref_lost in a host's reads of status every 100 ns from 100 ns
//   after the stop to the return or the run's end, no reference edge needed), expect_lock_within_us (the
//   lock flag high in the last cycle before the disturbance and in every cycle from this long after its
//   end to the run's end: 0 = it stays locked), expect_e_shift_max_ps (|mean e of the last 32 injected
//   cycles - that of the 32 before the disturbance|), expect_vctrl_follows_supply (1: vctrl's move from
//   the 32 cycles before the step to the last 32 is -step 10^(-ldo_psrr_db_lf/20) within 25 %: the
//   loop has taken back the share of the step that reached vreg)
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "loop.h"
#include "scenario.h"

namespace {

struct Case {
  std::string name, dir;
  std::map<std::string, std::string> kv;
  std::vector<std::string> about;
  bool has(const std::string& k) const { return kv.count(k) > 0; }
  std::string str(const std::string& k) const {
    auto it = kv.find(k);
    if (it == kv.end()) throw std::runtime_error(name + ": no key " + k);
    return it->second;
  }
  double number(const std::string& k, const std::string& w) const {  // the whole word, or the case is refused
    size_t used = 0;
    double v = NAN;
    try {
      v = std::stod(w, &used);
    } catch (const std::exception&) {
      used = 0;
    }
    if (used == 0 || used != w.size()) throw std::runtime_error(name + ": " + k + " = '" + w + "' is not a number");
    return v;
  }
  double num(const std::string& k) const { return number(k, str(k)); }
  std::vector<double> nums(const std::string& k) const {
    std::vector<double> v;
    std::istringstream in(str(k));
    std::string w;
    while (in >> w) v.push_back(number(k, w));
    if (v.empty()) throw std::runtime_error(name + ": " + k + " is empty");
    return v;
  }
};

const std::set<std::string> kKeys = {
    "params", "mode", "n", "phases", "residual", "residual_abs", "ring_scale_at_floor", "ring_scale", "residual_band", "codes",
    "gain_cal", "sweep_key", "sweep_values",
    "pump_up", "pump_dn", "vc_release_below_vpre", "ref_stop_us", "write_at_us", "write_addr", "write_data", "writes",
    "t_stop_us", "expect_lock", "expect_lock_by_us", "expect_band", "expect_ndiv", "expect_inj_en",
    "expect_cp_en", "expect_div_running", "expect_cal_fail_low", "expect_cal_fail_high", "expect_trim_sat",
    "expect_error", "expect_ref_lost", "expect_e_min_ps", "expect_e_max_ps", "expect_abs_e_at_lock_max_ps",
    "expect_relock", "expect_trim_decision", "ref_return_us", "supply_step_mv", "supply_step_at_us",
    "expect_status_ref_lost", "expect_lock_within_us", "expect_e_shift_max_ps", "expect_vctrl_follows_supply"};

Case read_case(const std::string& path) {
  Case c;
  const auto slash = path.find_last_of('/');
  c.dir = slash == std::string::npos ? "." : path.substr(0, slash);
  c.name = path.substr(slash == std::string::npos ? 0 : slash + 1);
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot open " + path);
  std::string line;
  bool head = true;
  while (std::getline(in, line)) {
    const auto hash = line.find('#');
    if (hash != std::string::npos) {
      if (head) c.about.push_back(line.substr(hash + 1));
      line = line.substr(0, hash);
    }
    const auto a = line.find_first_not_of(" \t\r");
    if (a == std::string::npos) continue;
    head = false;
    const auto eq = line.find('=');
    if (eq == std::string::npos) throw std::runtime_error(path + ": no '=' in '" + line + "'");
    auto strip = [](std::string s) {
      const auto x = s.find_first_not_of(" \t\r"), y = s.find_last_not_of(" \t\r");
      return x == std::string::npos ? std::string() : s.substr(x, y - x + 1);
    };
    const std::string k = strip(line.substr(0, eq)), v = strip(line.substr(eq + 1));
    if (!kKeys.count(k) && k.rfind("set_", 0) != 0) throw std::runtime_error(path + ": unknown key " + k);
    if (v.empty()) throw std::runtime_error(path + ": empty value for " + k);
    c.kv[k] = v;
  }
  bool expects = false;
  for (const auto& kv : c.kv) expects = expects || kv.first.rfind("expect_", 0) == 0;
  if (!expects) throw std::runtime_error(path + ": no expectation");
  if (!c.has("params")) throw std::runtime_error(path + ": no params");
  return c;
}

struct Run {
  std::string label;
  std::vector<std::string> fails;
};

// The per-cycle gain G = Icp (d ln f / dV) / (C f_ref) at the kept band and vpre, with C the filter's
// capacitance in calibration (C1b out).
double gain_cal(const Params& p, int n) {
  Ring ring(p);
  const double vpre = p.get("vpre_v");
  int b = kept_band(ring, vpre, n * p.get("f_ref_hz"));
  if (b < 0) b = 0;
  const double icp = 0.5 * (p.get("icp_up_a") + p.get("icp_dn_a"));
  const double c = p.get("lf_c1_f") - p.get("lf_c1b_f") + p.get("lf_c2_f");
  return icp * ring.dlnf_dv(b, vpre) / (c * p.get("f_ref_hz"));
}

// The mean injected-edge error over the run's last 32 injected cycles; NaN if it has fewer.
double mean_last_e(const LoopResult& res) {
  double sum = 0;
  int k = 0;
  for (auto it = res.cycles.rbegin(); it != res.cycles.rend() && k < 32; ++it)
    if (!std::isnan(it->e_s)) {
      sum += it->e_s;
      ++k;
    }
  return k == 32 ? sum / k : NAN;
}

// The mean injected-edge error over the 32 injected cycles before t; NaN if there are fewer.
double mean_e_before(const LoopResult& res, double t) {
  double sum = 0;
  int k = 0;
  for (auto it = res.cycles.rbegin(); it != res.cycles.rend() && k < 32; ++it)
    if (it->t_s < t && !std::isnan(it->e_s)) {
      sum += it->e_s;
      ++k;
    }
  return k == 32 ? sum / k : NAN;
}

// The mean vctrl over the 32 cycles before t (t = infinity: the run's last 32); NaN if there are fewer.
double mean_vctrl_before(const LoopResult& res, double t) {
  double sum = 0;
  int k = 0;
  for (auto it = res.cycles.rbegin(); it != res.cycles.rend() && k < 32; ++it)
    if (it->t_s < t) {
      sum += it->vctrl_v;
      ++k;
    }
  return k == 32 ? sum / k : NAN;
}

Run run_one(const Case& cs, Params p, int n, double phase, double residual, bool abs_residual, double sweep) {
  char label[160];
  std::snprintf(label, sizeof label, "N=%d phase=%.4f residual=%.4f%s", n, phase, residual,
                abs_residual ? " (of the target)" : " (of the largest step)");
  Run run{label, {}};
  for (const auto& kv : cs.kv)
    if (kv.first.rfind("set_", 0) == 0) p.set(kv.first.substr(4), cs.number(kv.first, kv.second));
  if (cs.has("sweep_key")) {
    p.set(cs.str("sweep_key"), sweep);
    char v[48];
    std::snprintf(v, sizeof v, " %s=%.4g", cs.str("sweep_key").c_str(), sweep);
    run.label += v;
  }
  Ring ring(p);
  const double step = largest_step(ring, p.get("vpre_v"));
  LoopConfig c;
  c.n = n;
  c.start_phase = phase;
  const double r = abs_residual ? residual : residual * step;
  c.ring_scale = scale_for_residual(p, n, r);
  if (cs.has("residual_band"))
    c.ring_scale = n * p.get("f_ref_hz") * (1 + r) / ring.f_hz(int(cs.num("residual_band")), p.get("vpre_v"));
  if (cs.has("ring_scale")) c.ring_scale = cs.num("ring_scale");
  if (cs.has("ring_scale_at_floor")) {
    const int b = std::max(0, kept_band(ring, p.get("vpre_v"), n * p.get("f_ref_hz")));
    c.ring_scale = cs.num("ring_scale_at_floor") * n * p.get("f_ref_hz") /
                   ring.f_hz(b, p.list("ring_vreg_v").front());
  }
  const std::string mode = cs.has("mode") ? cs.str("mode") : "cold";
  if (mode != "cold" && mode != "preset") throw std::runtime_error(cs.name + ": mode is cold or preset");
  c.t_stop_s = (cs.has("t_stop_us") ? cs.num("t_stop_us") : (mode == "cold" ? 20.0 : 6.0)) * 1e-6;
  c.stop_at_lock = false;
  if (cs.has("gain_cal")) {
    const double k = cs.num("gain_cal") / gain_cal(p, n);
    c.pump_up_scale = c.pump_dn_scale = k;
  }
  if (cs.has("pump_up")) c.pump_up_scale *= cs.num("pump_up");
  if (cs.has("pump_dn")) c.pump_dn_scale *= cs.num("pump_dn");
  if (cs.has("vc_release_below_vpre")) c.vc_release_v = p.get("vpre_v") - cs.num("vc_release_below_vpre");
  if (cs.has("ref_stop_us")) c.ref_stop_s = cs.num("ref_stop_us") * 1e-6;
  if (cs.has("ref_return_us")) {
    if (!cs.has("ref_stop_us")) throw std::runtime_error(cs.name + ": ref_return_us needs ref_stop_us");
    c.ref_return_s = cs.num("ref_return_us") * 1e-6;
  }
  if (cs.has("supply_step_mv") != cs.has("supply_step_at_us"))
    throw std::runtime_error(cs.name + ": supply_step_mv and supply_step_at_us go together");
  if (cs.has("supply_step_mv")) {
    c.supply_step_mv = cs.num("supply_step_mv");
    c.supply_step_at_s = cs.num("supply_step_at_us") * 1e-6;
  }
  // the disturbance the expectations around it refer to: from dist_start to dist_end
  if (cs.has("ref_stop_us") && cs.has("supply_step_mv"))
    throw std::runtime_error(cs.name + ": one disturbance a case (a reference stop or a supply step)");
  const double dist_start = cs.has("ref_stop_us") ? c.ref_stop_s : c.supply_step_at_s;
  const double dist_end = cs.has("ref_stop_us") ? c.ref_return_s : c.supply_step_at_s;
  if (cs.has("expect_status_ref_lost")) {
    if (!cs.has("ref_stop_us")) throw std::runtime_error(cs.name + ": expect_status_ref_lost needs ref_stop_us");
    // from 100 ns after the stop: the watchdog needs 4-5 divo cycles, each stretched by the window's
    // timeout while no refd comes (the flag about 53 ns after the last reference edge at tt)
    const double t_end = std::min(c.ref_return_s, c.t_stop_s) - 1e-12;
    for (int i = 1; c.ref_stop_s + i * 100e-9 < t_end; ++i) c.status_at_s.push_back(c.ref_stop_s + i * 100e-9);
    if (c.status_at_s.empty()) throw std::runtime_error(cs.name + ": no time for a status read in the outage");
  }
  for (const char* k : {"expect_lock_within_us", "expect_e_shift_max_ps"})
    if (cs.has(k) && !(dist_end < c.t_stop_s))
      throw std::runtime_error(cs.name + ": " + k + " needs a disturbance that ends within the run");
  if (cs.has("expect_vctrl_follows_supply") && !(cs.has("supply_step_mv") && cs.num("supply_step_mv") != 0))
    throw std::runtime_error(cs.name + ": expect_vctrl_follows_supply needs a supply step");
  if (cs.has("write_at_us"))
    c.late_writes.push_back({cs.num("write_at_us") * 1e-6, int(cs.num("write_addr")), int(cs.num("write_data"))});
  if (cs.has("writes")) {
    std::istringstream in(cs.str("writes"));
    std::string w;
    while (in >> w) {
      const auto colon = w.find(':');
      if (colon == std::string::npos) throw std::runtime_error(cs.name + ": writes take addr:data");
      c.writes.push_back({std::stoi(w.substr(0, colon)), std::stoi(w.substr(colon + 1))});
    }
  }
  if (mode == "preset") {
    c.preset_codes = true;
    if (cs.has("codes")) {
      const auto v = cs.nums("codes");
      if (v.size() != 3) throw std::runtime_error(cs.name + ": codes takes band trim ltrim");
      c.band = int(v[0]);
      c.trim = int(v[1]);
      c.ltrim = int(v[2]);
    } else {
      LoopConfig cc = c;
      cc.preset_codes = false;
      cc.late_writes.clear();
      cc.ref_stop_s = cc.ref_return_s = cc.supply_step_at_s = kNever;
      cc.supply_step_mv = 0.0;
      cc.status_at_s.clear();
      cc.pump_up_scale = cc.pump_dn_scale = 1.0;
      cc.vc_release_v = NAN;
      cc.stop_at_lock = true;
      cc.t_stop_s = 20e-6;   // the cold start's own length: the case's t_stop_us ended it mid-calibration
      cc.ring_scale = scale_for_residual(p, n, 0.5 * step);
      const LoopResult a = Loop(p, cc).run();
      if (std::isnan(a.t_lock_s)) run.fails.push_back("the cold start that gives the preset codes did not lock");
      c.band = a.final_logic.band;
      c.trim = a.final_logic.trim;
      c.ltrim = a.final_logic.ltrim;
    }
  }
  const LoopResult res = Loop(p, c).run();
  auto fail = [&](const std::string& what) { run.fails.push_back(what); };
  auto expect_flag = [&](const char* key, bool got) {
    if (cs.has(key) && bool(cs.num(key)) != got) fail(std::string(key) + " (got " + (got ? "1" : "0") + ")");
  };
  const LogicOut& f = res.final_logic;
  const bool locked = !std::isnan(res.t_lock_s);
  expect_flag("expect_lock", locked);
  if (cs.has("expect_lock_by_us") && !(locked && res.t_lock_s <= cs.num("expect_lock_by_us") * 1e-6))
    fail("expect_lock_by_us (lock at " + (locked ? std::to_string(res.t_lock_s * 1e6) : std::string("never")) + " us)");
  if (cs.has("expect_band") && f.band != int(cs.num("expect_band")))
    fail("expect_band (got " + std::to_string(f.band) + ")");
  if (cs.has("expect_ndiv") && f.ndiv != int(cs.num("expect_ndiv")))
    fail("expect_ndiv (got " + std::to_string(f.ndiv) + ")");
  expect_flag("expect_inj_en", f.inj_en);
  expect_flag("expect_cp_en", f.cp_en);
  expect_flag("expect_div_running", !f.div_rst);
  expect_flag("expect_ref_lost", f.ref_lost);
  expect_flag("expect_cal_fail_low", res.status & (1 << 3));
  expect_flag("expect_cal_fail_high", res.status & (1 << 4));
  expect_flag("expect_trim_sat", res.status & (1 << 5));
  expect_flag("expect_error", res.status & (1 << 6));
  if (cs.has("expect_e_min_ps") || cs.has("expect_e_max_ps")) {
    const double e_last = mean_last_e(res);
    if (std::isnan(e_last)) {
      fail("expect_e: fewer than 32 injected cycles");
    } else {
      const double e_ps = e_last * 1e12;
      if (cs.has("expect_e_min_ps") && e_ps < cs.num("expect_e_min_ps")) fail("expect_e_min_ps (e " + std::to_string(e_ps) + " ps)");
      if (cs.has("expect_e_max_ps") && e_ps > cs.num("expect_e_max_ps")) fail("expect_e_max_ps (e " + std::to_string(e_ps) + " ps)");
    }
  }
  if (cs.has("expect_abs_e_at_lock_max_ps")) {
    double e_lock = NAN;
    for (const auto& x : res.cycles)
      if (x.logic.lock) {
        e_lock = x.e_s;
        break;
      }
    if (std::isnan(e_lock) || std::fabs(e_lock) * 1e12 > cs.num("expect_abs_e_at_lock_max_ps"))
      fail("expect_abs_e_at_lock_max_ps (e at the lock flag " + std::to_string(e_lock * 1e12) + " ps)");
  }
  if (cs.has("expect_trim_decision")) {
    // the skip reading follows an ordinary cycle at the lock point, which reads 0 at the ltrim in use (one
    // code past the search's last early reading): the flop decides at its after-0 point
    const double thr = p.get("pfd_tau0_s") + p.get("pfd_lt_lsb_s") * (f.ltrim - 16) -
                       p.get("pfd_sign_zero_after0_s") - p.get("halfper_d_s");
    const double e = mean_last_e(res), tol = 0.2e-12;  // the settle rule leaves 0.1 ps, read twice
    const bool ok = !std::isnan(e) && e > thr - p.get("trim_lsb_s") - tol && e <= thr + tol;
    if (ok != bool(cs.num("expect_trim_decision")))
      fail("expect_trim_decision (e " + std::to_string(e * 1e12) + " ps, threshold " + std::to_string(thr * 1e12) + " ps)");
  }
  if (cs.has("expect_status_ref_lost")) {
    int shown = 0;
    for (const auto& r : res.status_reads) shown += (r.second >> 2) & 1;
    const bool want = bool(cs.num("expect_status_ref_lost"));
    if (res.status_reads.size() != c.status_at_s.size() || shown != (want ? int(res.status_reads.size()) : 0))
      fail("expect_status_ref_lost (" + std::to_string(shown) + " of " + std::to_string(res.status_reads.size()) +
           " reads in the outage show ref_lost)");
  }
  if (cs.has("expect_lock_within_us")) {
    const double t_from = dist_end + cs.num("expect_lock_within_us") * 1e-6;
    bool before = false, held = true;
    int after = 0;
    double t_unlocked = NAN;  // the last cycle from the disturbance's start with lock low
    for (const auto& x : res.cycles) {
      if (x.t_s < dist_start) before = x.logic.lock;
      else if (!x.logic.lock) t_unlocked = x.t_s;
      if (x.t_s >= t_from) {
        ++after;
        held = held && x.logic.lock;
      }
    }
    if (!(before && after > 0 && held)) {
      char m[200];
      std::snprintf(m, sizeof m, "expect_lock_within_us (locked before %d, %d cycles after, %s; last unlocked "
                    "%.3f us after the end)", int(before), after, held ? "held" : "not held",
                    (t_unlocked - dist_end) * 1e6);
      fail(m);
    }
  }
  if (cs.has("expect_e_shift_max_ps")) {
    const double e0 = mean_e_before(res, dist_start), e1 = mean_last_e(res);
    if (std::isnan(e0) || std::isnan(e1) || std::fabs(e1 - e0) * 1e12 > cs.num("expect_e_shift_max_ps"))
      fail("expect_e_shift_max_ps (e " + std::to_string(e0 * 1e12) + " ps before, " + std::to_string(e1 * 1e12) +
           " ps at the end)");
  }
  if (cs.has("expect_vctrl_follows_supply")) {
    const double want = -c.supply_step_mv * 1e-3 * std::pow(10.0, -p.get("ldo_psrr_db_lf") / 20);
    const double got = mean_vctrl_before(res, kNever) - mean_vctrl_before(res, dist_start);
    const bool ok = std::fabs(got - want) <= 0.25 * std::fabs(want);
    if (ok != bool(cs.num("expect_vctrl_follows_supply")))
      fail("expect_vctrl_follows_supply (vctrl moved " + std::to_string(got * 1e6) + " uV, the step's share " +
           std::to_string(want * 1e6) + " uV)");
  }
  if (cs.has("expect_relock")) {
    const double tw = cs.num("write_at_us") * 1e-6;
    bool before = false, dropped = false, again = false;
    for (const auto& x : res.cycles) {
      if (x.t_s < tw) before = before || x.logic.lock;
      else if (!x.logic.lock && before) dropped = true;
      else if (x.logic.lock && dropped) again = true;
    }
    if (bool(cs.num("expect_relock")) != (before && dropped && again))
      fail(std::string("expect_relock (locked before ") + (before ? "1" : "0") + ", dropped " + (dropped ? "1" : "0") +
           ", again " + (again ? "1" : "0") + ")");
  }
  return run;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    const bool strict = argc > 1 && std::string(argv[1]) == "--strict";
    if (argc < 2 + strict) throw std::runtime_error("usage: mdll_logic_bench [--strict] CASE...");
    int failures = 0, cases = 0;
    for (int i = 1 + strict; i < argc; ++i) {
      const Case cs = read_case(argv[i]);
      const Params p = Params::load(cs.dir + "/" + cs.str("params"));
      const auto ns = cs.has("n") ? cs.nums("n") : std::vector<double>{16};
      const int phases = cs.has("phases") ? int(cs.num("phases")) : 1;
      const bool abs_r = cs.has("residual_abs");
      const auto rs = abs_r ? cs.nums("residual_abs") : (cs.has("residual") ? cs.nums("residual") : std::vector<double>{0.5});
      const auto sweeps = cs.has("sweep_key") ? cs.nums("sweep_values") : std::vector<double>{NAN};
      int runs = 0;
      std::vector<Run> bad;
      for (double n : ns)
        for (double r : rs)
          for (double sw : sweeps)
            for (int ph = 0; ph < phases; ++ph) {
              Run run = run_one(cs, p, int(n), double(ph) / phases, r, abs_r, sw);
              ++runs;
              if (!run.fails.empty()) bad.push_back(run);
            }
      ++cases;
      if (!bad.empty()) ++failures;
      std::printf("%s %s: %d runs, %zu failing\n", bad.empty() ? "PASS" : "FAIL", cs.name.c_str(), runs, bad.size());
      for (size_t k = 0; k < bad.size() && k < 5; ++k) {
        std::printf("    %s:", bad[k].label.c_str());
        for (const auto& f : bad[k].fails) std::printf(" %s;", f.c_str());
        std::printf("\n");
      }
    }
    std::printf("cases = %d\nfailures = %d\n", cases, failures);
    return strict && failures ? 1 : 0;
  } catch (const std::exception& e) {
    std::fprintf(stderr, "mdll_logic_bench: %s\n", e.what());
    return 1;
  }
}
