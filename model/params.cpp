#include "params.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace {
[[noreturn]] void fail(const std::string& origin, int line, const std::string& what) {
  throw std::runtime_error(origin + (line ? ":" + std::to_string(line) : std::string()) + ": " + what);
}

std::string trim(const std::string& s) {
  const auto a = s.find_first_not_of(" \t\r");
  if (a == std::string::npos) return "";
  const auto b = s.find_last_not_of(" \t\r");
  return s.substr(a, b - a + 1);
}

double number(const std::string& word, const std::string& origin, int line, const std::string& key) {
  size_t used = 0;
  double v = 0.0;
  try {
    v = std::stod(word, &used);
  } catch (const std::exception&) {
    fail(origin, line, key + ": '" + word + "' is not a number");
  }
  if (used != word.size()) fail(origin, line, key + ": '" + word + "' is not a number");
  if (!std::isfinite(v)) fail(origin, line, key + ": '" + word + "' is not finite");
  return v;
}
}  // namespace

const std::vector<std::string>& Params::scalar_keys() {
  static const std::vector<std::string> keys = {
      "vdd_v", "temp_c", "f_ref_hz", "trim_lsb_s", "trim_path_fb", "skew_e16_s", "refd_width_s", "halfper_d_s", "fb_shift16_s", "win_timeout_s",
      "pfd_trst_s", "pfd_tau0_s", "pfd_lt_lsb_s", "pfd_sign_zero_s", "pfd_sign_zero_after0_s", "pfd_wide_s", "icp_up_a",
      "icp_dn_a", "lf_c1_f", "lf_c1b_f", "lf_r_ohm", "lf_c2_f", "lf_rsw_ohm", "vpre_v", "vtop_v", "vbot_v",
      "ldo_bw_hz", "ldo_pm_deg", "ldo_psrr_db_100m", "ldo_psrr_db_lf", "ldo_offset_v", "noise_ring_sigma_c_s",
      "noise_ring_hm1", "noise_ldo_white_v2_hz", "noise_ldo_hm1_v2", "noise_cp_white_a2_hz",
      "noise_ref_sigma_s"};
  return keys;
}

std::string Params::band_key(int band) { return "ring_f_hz" + band_suffix(band); }

std::string Params::band_suffix(int band) {
  char buf[16];
  std::snprintf(buf, sizeof buf, "_b%02d", band);
  return buf;
}

const std::vector<std::string>& Params::inj_fields() {
  static const std::vector<std::string> f = {"inj_wait_s", "inj_mux_s", "inj_d_s", "inj_skew_s", "inj_shift_s"};
  return f;
}

Params Params::load(const std::string& path) {
  std::ifstream in(path);
  if (!in) fail(path, 0, "cannot open the parameter file");
  std::stringstream ss;
  ss << in.rdbuf();
  return parse(ss.str(), path);
}

Params Params::parse(const std::string& text, const std::string& origin) {
  Params p;
  std::istringstream in(text);
  std::string raw;
  int line = 0;
  std::map<std::string, int> seen;
  while (std::getline(in, raw)) {
    ++line;
    const std::string body = trim(raw.substr(0, raw.find('#')));
    if (body.empty()) continue;
    const auto eq = body.find('=');
    if (eq == std::string::npos) fail(origin, line, "no '=' in '" + body + "'");
    const std::string key = trim(body.substr(0, eq));
    const std::string value = trim(body.substr(eq + 1));
    if (key.empty() || value.empty()) fail(origin, line, "empty key or value");
    if (seen.count(key)) fail(origin, line, key + " given twice (first on line " +
                                                std::to_string(seen[key]) + ")");
    seen[key] = line;
    if (key == "corner") {
      p.corner_ = value;
      continue;
    }
    std::vector<double> values;
    std::istringstream words(value);
    std::string w;
    while (words >> w) values.push_back(number(w, origin, line, key));
    const bool is_list = key == "ring_vreg_v" || key.rfind("ring_f_hz_b", 0) == 0 || key.rfind("inj_", 0) == 0;
    if (is_list) {
      p.lists_[key] = values;
    } else {
      bool known = false;
      for (const auto& k : scalar_keys()) known = known || k == key;
      if (!known) fail(origin, line, "unknown key " + key);
      if (values.size() != 1) fail(origin, line, key + " takes one number");
      p.scalars_[key] = values[0];
    }
  }
  if (p.corner_.empty()) fail(origin, 0, "missing key corner");
  for (const auto& k : scalar_keys())
    if (!p.scalars_.count(k)) fail(origin, 0, "missing key " + k);
  if (!p.lists_.count("ring_vreg_v")) fail(origin, 0, "missing key ring_vreg_v");
  const auto& grid = p.lists_["ring_vreg_v"];
  if (grid.size() < 3) fail(origin, 0, "ring_vreg_v needs at least 3 points");
  for (size_t i = 1; i < grid.size(); ++i)
    if (!(grid[i] > grid[i - 1])) fail(origin, 0, "ring_vreg_v must rise");
  for (int b = 0; b < 32; ++b) {
    const auto key = band_key(b);
    if (!p.lists_.count(key)) fail(origin, 0, "missing key " + key);
    if (p.lists_[key].size() != grid.size())
      fail(origin, 0, key + " has " + std::to_string(p.lists_[key].size()) + " values for " +
                          std::to_string(grid.size()) + " vreg points");
    for (double f : p.lists_[key])
      if (!(f > 0)) fail(origin, 0, key + " holds a frequency that is not positive");
  }
  // the lock-state tables: inj_band (band codes, rising, 16 between its ends: skew_e16_s and halfper_d_s
  // are read there), and per band its waits (rising, 0 between the first and last: the lock point) and the
  // four tables over them, each one value a wait and of slope under 0.5 per unit of wait (the injected
  // edge is a fixed point of the tables: model/refpath.h)
  std::vector<std::string> inj_known;
  if (!p.lists_.count("inj_band")) fail(origin, 0, "missing key inj_band");
  const auto& bands = p.lists_["inj_band"];
  if (bands.size() < 2) fail(origin, 0, "inj_band needs at least 2 bands");
  for (size_t i = 0; i < bands.size(); ++i) {
    const double b = bands[i];
    if (b != std::floor(b) || b < 0 || b > 31) fail(origin, 0, "inj_band holds a value that is no band code");
    if (i && !(b > bands[i - 1])) fail(origin, 0, "inj_band must rise");
  }
  if (!(bands.front() <= 16 && 16 <= bands.back())) fail(origin, 0, "inj_band must span band 16");
  for (double b : bands) {
    const std::string tag = band_suffix(int(b));
    for (const auto& f : inj_fields()) {
      inj_known.push_back(f + tag);
      if (!p.lists_.count(f + tag)) fail(origin, 0, "missing key " + f + tag);
    }
    const auto& w = p.lists_["inj_wait_s" + tag];
    if (w.size() < 2) fail(origin, 0, "inj_wait_s" + tag + " needs at least 2 waits");
    for (size_t i = 1; i < w.size(); ++i)
      if (!(w[i] > w[i - 1])) fail(origin, 0, "inj_wait_s" + tag + " must rise");
    if (!(w.front() <= 0 && 0 <= w.back())) fail(origin, 0, "inj_wait_s" + tag + " does not hold wait 0");
    for (const auto& f : inj_fields()) {
      if (f == "inj_wait_s") continue;
      const auto& y = p.lists_[f + tag];
      if (y.size() != w.size())
        fail(origin, 0, f + tag + " has " + std::to_string(y.size()) + " values for " + std::to_string(w.size()) +
                            " waits");
      for (size_t i = 1; i < w.size(); ++i)
        if (std::fabs((y[i] - y[i - 1]) / (w[i] - w[i - 1])) >= 0.5)
          fail(origin, 0, f + tag + " changes by half its wait or more between two waits");
    }
  }
  for (const auto& kv : p.lists_)
    if (kv.first != "ring_vreg_v" && kv.first != "inj_band") {
      const auto& k = kv.first;
      bool ok = k.size() == 13 && k.rfind("ring_f_hz_b", 0) == 0 && std::isdigit(k[11]) &&
                std::isdigit(k[12]) && std::stoi(k.substr(11)) < 32;
      for (const auto& n : inj_known) ok = ok || k == n;
      if (!ok) fail(origin, 0, "unknown key " + k);
    }
  if (p.scalars_["trim_path_fb"] != 0 && p.scalars_["trim_path_fb"] != 1)
    fail(origin, 0, "trim_path_fb must be 0 or 1");
  for (const char* k : {"f_ref_hz", "icp_up_a", "icp_dn_a", "lf_c1_f", "lf_c2_f", "lf_r_ohm",
                        "ldo_bw_hz", "pfd_trst_s", "win_timeout_s"})
    if (!(p.scalars_[k] > 0)) fail(origin, 0, std::string(k) + " must be positive");
  return p;
}

double Params::get(const std::string& key) const {
  const auto it = scalars_.find(key);
  if (it == scalars_.end()) throw std::runtime_error("no parameter " + key);
  return it->second;
}

const std::vector<double>& Params::list(const std::string& key) const {
  const auto it = lists_.find(key);
  if (it == lists_.end()) throw std::runtime_error("no parameter list " + key);
  return it->second;
}

void Params::set(const std::string& key, double value) {
  if (!scalars_.count(key)) throw std::runtime_error("no parameter " + key + " to set");
  if (!std::isfinite(value)) throw std::runtime_error(key + ": value is not finite");
  scalars_[key] = value;
}
