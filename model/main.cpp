// mdll_model: the loop model's command line.
//   mdll_model --params FILE --bench          the model bench's figures (name = number)
//   mdll_model --params FILE --trace [opts]   one run, a line a reference cycle (csv; e_ps the model's
//                                             injected-edge error, e_bench_ps as the transistor bench
//                                             reads it)
//   mdll_model --params FILE --step [--n N --pump-scale X --step-ps S]   a reference phase step less its
//                                             step-free twin, cycle by cycle (csv);
//                                             exit 3 when the loop does not lock (no step to show)
//   mdll_model --params FILE --codes [--n N]...  the codes a cold start calibrates (band, trim, ltrim), a
//                                             line each: codes_nN: band = B trim = T ltrim = L
//                                             lock_us = X e_ps = E (settled error), then
//                                             codes_nN_e: e_ps = E e_bench_ps = B (the same cycles'
//                                             error as the transistor loop bench reads it from the x1
//                                             periods); exit 3 when the cold start does not lock
//   mdll_model --sequence                     the logic's sequence counts (no parameter file)
// Before the mode, --set KEY=VALUE (repeatable) overrides a scalar key of the file (a mismatch seed's
// offsets, a case's change).
// Options of --trace: --n N --phase P --residual R --preset (lock from preset codes) --t-stop-us T
//   --seed S --noise (every source on) --pump-up X --pump-dn X --vc-release V
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <ctime>
#include <fstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "jitter.h"
#include "loop.h"
#include "scenario.h"

namespace {

struct NotLocked : std::runtime_error {  // a run that the loop did not lock: a result, not a fault of the run
  using std::runtime_error::runtime_error;
};

double cpu_s() { return double(std::clock()) / CLOCKS_PER_SEC; }

struct Start {
  int n;
  double phase, residual;
};

LoopResult cold(const Params& p, const Start& s, double t_stop) {
  LoopConfig c;
  c.n = s.n;
  c.start_phase = s.phase;
  c.ring_scale = scale_for_residual(p, s.n, s.residual);
  c.t_stop_s = t_stop;
  c.hold_after_lock_s = 0.2e-6;
  return Loop(p, c).run();
}

LoopResult preset(const Params& p, const Start& s, const LogicOut& codes, double t_stop, bool hold = false) {
  LoopConfig c;
  c.n = s.n;
  c.start_phase = s.phase;
  c.ring_scale = scale_for_residual(p, s.n, s.residual);
  c.preset_codes = true;
  c.band = codes.band;
  c.trim = codes.trim;
  c.ltrim = codes.ltrim;
  c.t_stop_s = t_stop;
  c.hold_after_lock_s = hold ? t_stop : 0.2e-6;
  return Loop(p, c).run();
}

void print(const char* name, double v) { std::printf("%s = %.6g\n", name, v); }

int bench(const Params& p) {
  const double t0 = cpu_s();
  const double f_ref = p.get("f_ref_hz");
  const double vpre = p.get("vpre_v");
  Ring ring(p);
  const double step = largest_step(ring, vpre);
  std::printf("# corner %s: largest band step at vpre %.4f V: %.2f %%\n", p.corner().c_str(), vpre, step * 100);
  const double cold_stop = 20e-6, preset_stop = 6e-6;
  double worst_cold = 0, worst_preset = 0;
  int unlocked_cold = 0, unlocked_preset = 0, runs = 0, failed_flags = 0;
  double sim_s = 0;
  for (int n : {10, 13, 16}) {
    double wc = 0, wp = 0;
    for (int ri = 0; ri < 4; ++ri) {
      const double r = step * ri / 3.0;
      for (int ph = 0; ph < 16; ++ph) {
        const Start s{n, ph / 16.0, r};
        const LoopResult a = cold(p, s, cold_stop);
        sim_s += a.t_end_s;
        ++runs;
        const double tc = std::isnan(a.t_lock_s) ? cold_stop : a.t_lock_s;
        if (std::isnan(a.t_lock_s)) ++unlocked_cold;
        if (a.status & 0x78) ++failed_flags;  // cal_fail low/high, trim_sat, error
        wc = std::fmax(wc, tc);
        if (std::isnan(a.t_lock_s)) {
          std::printf("# N = %d residual %.2f %% phase %d/16: cold start not locked in %.1f us (status 0x%x)\n",
                      n, r * 100, ph, cold_stop * 1e6, a.status);
          wp = std::fmax(wp, preset_stop);
          ++unlocked_preset;
          continue;
        }
        const LoopResult b = preset(p, s, a.final_logic, preset_stop);
        sim_s += b.t_end_s;
        const double tp = std::isnan(b.t_lock_s) ? preset_stop : b.t_lock_s;
        if (std::isnan(b.t_lock_s)) ++unlocked_preset;
        wp = std::fmax(wp, tp);
      }
    }
    std::printf("lock_us_n%d = %.4f\ncoldstart_us_n%d = %.4f\n", n, wp * 1e6, n, wc * 1e6);
    worst_cold = std::fmax(worst_cold, wc);
    worst_preset = std::fmax(worst_preset, wp);
  }
  print("lock_us", worst_preset * 1e6);
  print("coldstart_us", worst_cold * 1e6);
  print("starts", runs);
  print("unlocked_cold", unlocked_cold);
  print("unlocked_preset", unlocked_preset);
  print("cal_flags", failed_flags);

  // Random jitter at 4 GHz (N = 16), from preset codes calibrated by a cold start, half a step residual.
  const Start s{16, 0.0, step / 2};
  const LoopResult a = cold(p, s, cold_stop);
  if (std::isnan(a.t_lock_s)) {
    // a loop that does not lock has no random jitter: the figure is left out (its row then has no
    // value, which fails), and the lock figures above say why
    std::printf("# no random-jitter figure: the jitter run's cold start did not lock\n");
    std::fprintf(stderr, "mdll_model: no random-jitter figure: the jitter run's cold start did not lock\n");
    return 0;
  }
  const double t_rec0 = 20e-6, t_rec = 420e-6;
  const size_t seg = size_t(1) << 19;
  const double fs = 16 * f_ref;
  struct Source {
    const char* name;
    NoiseSwitches on;
  };
  NoiseSwitches none = NoiseSwitches::none();
  NoiseSwitches ring_th = none, ring_fl = none, ldo = none, pump = none, filt = none, ref = none;
  ring_th.ring_thermal = ring_fl.ring_flicker = ldo.ldo = pump.pump = filt.filter = ref.ref = true;
  const Source sources[] = {{"all", NoiseSwitches{}}, {"ring_thermal", ring_th}, {"ring_flicker", ring_fl},
                            {"regulator", ldo},     {"pump", pump},           {"filter", filt},
                            {"reference", ref},     {"none", none}};
  std::ofstream csv("phase_noise.csv");
  csv << "# phase noise at 4 GHz, N = 16 (model: an estimate from simulated sensitivities and device noise)\n";
  std::vector<Spectrum> spectra;
  double sum_sq = 0, rj_all = 0;
  for (const auto& src : sources) {
    LoopConfig c;
    c.n = 16;
    c.ring_scale = scale_for_residual(p, 16, s.residual);
    c.preset_codes = true;
    c.band = a.final_logic.band;
    c.trim = a.final_logic.trim;
    c.ltrim = a.final_logic.ltrim;
    c.t_stop_s = t_rec;
    c.stop_at_lock = false;
    c.noise = src.on;
    c.seed = 7;
    c.record_edges = true;
    c.record_from_s = t_rec0;
    const LoopResult r = Loop(p, c).run();
    sim_s += r.t_end_s;
    if (std::isnan(r.t_lock_s)) throw std::runtime_error(std::string("jitter run not locked: ") + src.name);
    const Spectrum sp = welch(grid_deviation(r.edges_s), fs, seg);
    const double rj = sp.rms_s(10e3, 100e6);
    std::printf("rj_%s_ps = %.4f\n", src.name, rj * 1e12);
    if (std::strcmp(src.name, "all") == 0) rj_all = rj;
    else if (std::strcmp(src.name, "none") != 0) sum_sq += rj * rj;
    spectra.push_back(sp);
  }
  print("rj_ps", rj_all * 1e12);
  print("rj_sum_of_sources_ps", std::sqrt(sum_sq) * 1e12);
  csv << "f_hz";
  for (const auto& src : sources) csv << ",L_" << src.name << "_dbc_hz";
  csv << "\n";
  const double w0 = 2 * M_PI * fs;
  for (size_t k = 1; k < spectra[0].f_hz.size(); k *= 1) {
    if (spectra[0].f_hz[k] > 1e9) break;
    csv << spectra[0].f_hz[k];
    for (const auto& sp : spectra) csv << "," << 10 * std::log10(std::fmax(w0 * w0 * sp.s_x[k] / 2, 1e-300));
    csv << "\n";
    k = std::max(k + 1, size_t(k * 1.05));  // log-spaced rows
  }
  const double cpu = cpu_s() - t0;
  print("model_cpu_s", cpu);
  print("model_sim_us", sim_s * 1e6);
  print("model_us_per_cpu_s", sim_s * 1e6 / cpu);
  return 0;
}

int trace(const Params& p, int argc, char** argv) {
  Start s{16, 0.0, 0.0};
  bool use_preset = false, noise = false;
  LoopConfig c;
  for (int i = 0; i < argc; ++i) {
    const std::string a = argv[i];
    auto next = [&]() -> double {
      if (i + 1 >= argc) throw std::runtime_error(a + " needs a value");
      return std::stod(argv[++i]);
    };
    if (a == "--n") s.n = int(next());
    else if (a == "--phase") s.phase = next();
    else if (a == "--residual") s.residual = next();
    else if (a == "--preset") use_preset = true;
    else if (a == "--t-stop-us") c.t_stop_s = next() * 1e-6;
    else if (a == "--seed") c.seed = uint64_t(next());
    else if (a == "--noise") noise = true;
    else if (a == "--pump-up") c.pump_up_scale = next();
    else if (a == "--pump-dn") c.pump_dn_scale = next();
    else if (a == "--vc-release") c.vc_release_v = next();
    else throw std::runtime_error("unknown option " + a);
  }
  c.n = s.n;
  c.start_phase = s.phase;
  c.ring_scale = scale_for_residual(p, s.n, s.residual);
  c.stop_at_lock = false;
  if (noise) c.noise = NoiseSwitches{};
  if (use_preset) {
    const LoopResult a = cold(p, s, 20e-6);
    c.preset_codes = true;
    c.band = a.final_logic.band;
    c.trim = a.final_logic.trim;
    c.ltrim = a.final_logic.ltrim;
  }
  const LoopResult r = Loop(p, c).run();
  std::printf("cycle,t_us,e_ps,e_bench_ps,tau_ps,vctrl_mv,vreg_mv,band,trim,ltrim,inj_en,cp_en,cal,vc_preset,div_rst,sign,wide,lock,ref_lost,count\n");
  int k = 0;
  for (const auto& x : r.cycles)
    std::printf("%d,%.6f,%.4f,%.4f,%.4f,%.4f,%.4f,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d\n", k++, x.t_s * 1e6,
                x.e_s * 1e12, x.e_bench_s * 1e12, x.tau_s * 1e12, x.vctrl_v * 1e3, x.vreg_v * 1e3, x.logic.band, x.logic.trim, x.logic.ltrim,
                x.logic.inj_en, x.logic.cp_en, x.logic.cal, x.logic.vc_preset, x.logic.div_rst, x.sign, x.wide,
                x.logic.lock, x.logic.ref_lost, x.count);
  std::printf("# lock at %.4f us; status 0x%x; count %d\n", r.t_lock_s * 1e6, r.status, r.count);
  return 0;
}

// The 20 ps reference step (design review R9, L4, P2): lock from preset codes (those a cold start
// calibrates), then the same start run twice with the same seed, the step run with the reference's edges
// 20 ps late from about 30 cycles after the lock flag and its twin without the step; the step response is
// their difference, cycle by cycle, so whatever the loop still does of itself cancels. One line a cycle,
// the step's cycle k = 0 (the peak), the 16 before it (zero: the runs are the same up to the step, which is
// checked) and the 60 after it: "k,d_ps,step_ps,twin_ps" (d = step - twin, then each run's injected-edge
// error). pump scales both pump currents (the per-cycle gain G with them).
int step(const Params& p, int n, double pump, double step_ps) {
  Ring ring(p);
  const Start s{n, 0.0, largest_step(ring, p.get("vpre_v")) / 2};
  const LoopResult a = cold(p, s, 20e-6);
  if (std::isnan(a.t_lock_s)) throw NotLocked("the step run's cold start did not lock");
  LoopConfig c;
  c.n = n;
  c.ring_scale = scale_for_residual(p, n, s.residual);
  c.preset_codes = true;
  c.band = a.final_logic.band;
  c.trim = a.final_logic.trim;
  c.ltrim = a.final_logic.ltrim;
  c.pump_up_scale = c.pump_dn_scale = pump;
  c.t_stop_s = 6e-6;
  const LoopResult locked = Loop(p, c).run();
  if (std::isnan(locked.t_lock_s)) throw NotLocked("the step run did not lock from preset codes");
  const double t_ref = 1 / p.get("f_ref_hz");
  c.ref_step_at_s = locked.t_lock_s + 30 * t_ref;  // settled by then: the lock flag needs 64 quiet cycles
  c.t_stop_s = c.ref_step_at_s + 64 * t_ref;
  c.stop_at_lock = false;
  LoopConfig twin_c = c;   // the same start, seed and stop: only the step differs
  c.ref_step_s = step_ps * 1e-12;
  twin_c.ref_step_s = 0.0;
  const LoopResult r = Loop(p, c).run();
  const LoopResult tw = Loop(p, twin_c).run();
  size_t k0 = 0;
  while (k0 < r.cycles.size() && r.cycles[k0].t_s - RefPath::kCommonDelayS < c.ref_step_at_s) ++k0;
  if (k0 < 16 || k0 + 61 > r.cycles.size() || k0 + 61 > tw.cycles.size())
    throw std::runtime_error("the step run or its twin is too short around the step");
  for (size_t k = 0; k < k0; ++k) {
    const double d = r.cycles[k].e_s - tw.cycles[k].e_s;
    if (!(std::fabs(d) < 1e-18) && !(std::isnan(r.cycles[k].e_s) && std::isnan(tw.cycles[k].e_s)))
      throw std::runtime_error("the step run and its twin differ before the step (cycle " + std::to_string(k) + ")");
  }
  std::printf("k,d_ps,step_ps,twin_ps\n");
  for (int k = -16; k <= 60; ++k) {
    const double e = r.cycles[k0 + k].e_s, e_twin = tw.cycles[k0 + k].e_s;
    if (!std::isfinite(e) || !std::isfinite(e_twin))
      throw std::runtime_error("no injected edge in cycle " + std::to_string(k) + " of the step run or its twin");
    std::printf("%d,%.6f,%.6f,%.6f\n", k, (e - e_twin) * 1e12, e * 1e12, e_twin * 1e12);
  }
  return 0;
}

// The codes the logic calibrates in a cold start at N (start phase 0, half the largest band step of
// residual, as the step run), for the transistor loop decks and the mismatch bench.
int codes(const Params& p, const std::vector<int>& ns) {
  Ring ring(p);
  for (int n : ns) {
    const Start s{n, 0.0, largest_step(ring, p.get("vpre_v")) / 2};
    const LoopResult a = cold(p, s, 20e-6);
    if (std::isnan(a.t_lock_s)) throw NotLocked("the cold start at N = " + std::to_string(n) + " did not lock");
    // the settled injected-edge error: the mean over the last 16 cycles (the run holds 0.2 us past lock)
    if (a.cycles.size() < 16) throw std::runtime_error("the cold start ended with fewer than 16 cycles");
    double e = 0, e_bench = 0;
    for (size_t k = a.cycles.size() - 16; k < a.cycles.size(); ++k) {
      e += a.cycles[k].e_s / 16;
      e_bench += a.cycles[k].e_bench_s / 16;
    }
    std::printf("codes_n%d: band = %d trim = %d ltrim = %d lock_us = %.4f e_ps = %.4f\n", n, a.final_logic.band,
                a.final_logic.trim, a.final_logic.ltrim, a.t_lock_s * 1e6, e * 1e12);
    // beside it, on a line of its own (the line above is read by its form): the same 16 cycles' error as
    // the transistor loop bench reads it (NaN where a cycle had no injected edge before it)
    std::printf("codes_n%d_e: e_ps = %.4f e_bench_ps = %.4f\n", n, e * 1e12, e_bench * 1e12);
  }
  return 0;
}

// The logic's own start-up timing, for the transistor loop decks: from preset codes, the number of
// reference cycles from the falling edge that raises inj_en to the one that raises cp_en. divo toggles at
// f_ref (a ring at N f_ref); sign and wide read a locked loop (sign from alternate cycles, wide low).
int sequence() {
  Logic l;
  l.write(2, 16);
  l.write(3, 16);
  l.write(4, 16);
  l.write(0, 0xF);
  long inj = -1, cp = -1;
  for (long k = 0; k < 2000 && cp < 0; ++k) {
    l.ref_rise();
    l.divo(true);
    l.ref_fall(k & 1, false);
    l.divo(false);
    const LogicOut o = l.out();
    if (o.inj_en && inj < 0) inj = k;
    if (o.cp_en && cp < 0) cp = k;
  }
  if (inj < 0 || cp < 0) throw std::runtime_error("the logic never raised inj_en and cp_en");
  std::printf("capture_cycles = %ld\n", cp - inj);
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    std::string params;
    std::vector<std::pair<std::string, double>> sets;
    auto loaded = [&]() {
      if (params.empty()) throw std::runtime_error("--params FILE comes first");
      Params p = Params::load(params);
      for (const auto& [key, value] : sets) p.set(key, value);
      return p;
    };
    for (int i = 1; i < argc; ++i) {
      const std::string a = argv[i];
      if (a == "--params" && i + 1 < argc) {
        params = argv[++i];
      } else if (a == "--set" && i + 1 < argc) {
        const std::string kv = argv[++i];
        const size_t eq = kv.find('=');
        if (eq == std::string::npos || eq == 0) throw std::runtime_error("--set wants KEY=VALUE, not " + kv);
        size_t used = 0;
        const double v = std::stod(kv.substr(eq + 1), &used);
        if (used != kv.size() - eq - 1 || !std::isfinite(v)) throw std::runtime_error("--set: bad value in " + kv);
        sets.emplace_back(kv.substr(0, eq), v);
      } else if (a == "--bench") {
        return bench(loaded());
      } else if (a == "--codes") {
        std::vector<int> ns;
        for (int j = i + 1; j < argc; j += 2) {
          if (std::string(argv[j]) != "--n" || j + 1 >= argc) throw std::runtime_error("--codes takes --n N only");
          ns.push_back(std::stoi(argv[j + 1]));
        }
        if (ns.empty()) ns = {16, 10};
        return codes(loaded(), ns);
      } else if (a == "--step") {
        const Params p = loaded();
        int n = 16;
        double pump = 1.0, size_ps = 20.0;
        for (int j = i + 1; j + 1 < argc; j += 2) {
          const std::string o = argv[j];
          if (o == "--n") n = std::stoi(argv[j + 1]);
          else if (o == "--pump-scale") pump = std::stod(argv[j + 1]);
          else if (o == "--step-ps") size_ps = std::stod(argv[j + 1]);
          else throw std::runtime_error("unknown option " + o);
        }
        return step(p, n, pump, size_ps);
      } else if (a == "--sequence") {
        return sequence();
      } else if (a == "--trace") {
        return trace(loaded(), argc - i - 1, argv + i + 1);
      } else {
        throw std::runtime_error("unknown argument " + a);
      }
    }
    throw std::runtime_error("usage: mdll_model --params FILE [--set KEY=VALUE]... (--bench | --codes | --step | --trace) [options]");
  } catch (const NotLocked& e) {
    std::fprintf(stderr, "mdll_model: not locked: %s\n", e.what());
    return 3;
  } catch (const std::exception& e) {
    std::fprintf(stderr, "mdll_model: %s\n", e.what());
    return 1;
  }
}
