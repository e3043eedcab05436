// Params: the model's parameter file (model/README.md, "Parameter file"), written by the model bench
// from block benches at one corner. Every key is required, no unknown key is accepted and every value
// must be a finite number (a list for the ring table), so a half-measured corner can never run.
#pragma once
#include <map>
#include <string>
#include <vector>

class Params {
 public:
  // Reads and checks a file; throws std::runtime_error naming the file, line and key on any fault.
  static Params load(const std::string& path);
  // Parses text (the file's contents); origin names it in errors.
  static Params parse(const std::string& text, const std::string& origin);

  double get(const std::string& key) const;                  // a scalar key
  const std::vector<double>& list(const std::string& key) const;  // a list key
  const std::string& corner() const { return corner_; }
  void set(const std::string& key, double value);            // a case's override of a scalar key

  static const std::vector<std::string>& scalar_keys();
  static std::string band_key(int band);                     // ring_f_hz_bBB
  static std::string band_suffix(int band);                  // _bBB
  static const std::vector<std::string>& inj_fields();       // the lock-state tables, inj_wait_s first

 private:
  std::string corner_;
  std::map<std::string, double> scalars_;
  std::map<std::string, std::vector<double>> lists_;
};
