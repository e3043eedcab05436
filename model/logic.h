// Logic: the Verilated calibration logic (rtl/, top mdll_ctrl) as the model's block. The model drives
// its clock (ref), divo, the detector's sign and wide (presented before ref's falling edge, where the
// logic captures them), and register writes (applied at the next rising edge of ref); it reads the
// outputs after each evaluation.
#pragma once
#include <cstdint>
#include <deque>
#include <memory>

#include "Vmdll_ctrl.h"
#include "verilated.h"

struct LogicOut {
  int band = 16, trim = 16, ltrim = 16, ndiv = 15;
  bool inj_en = false, cp_en = false, cal = false, vc_preset = true, vc_top = false, vc_bot = false, div_rst = true;
  bool lock = false, ref_lost = false;
};

class Logic {
 public:
  Logic() : ctx_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vmdll_ctrl>(ctx_.get())) {
    top_->clk_i = 0;
    top_->divo_i = 0;
    top_->sign_i = 0;
    top_->wide_i = 0;
    top_->reg_we_i = 0;
    top_->reg_addr_i = 0;
    top_->reg_wdata_i = 0;
    top_->rst_ni = 1;  // a falling edge of rst_ni: the flops' asynchronous reset acts on the edge
    top_->eval();
    top_->rst_ni = 0;
    top_->eval();
    top_->rst_ni = 1;
    top_->eval();
  }
  ~Logic() { top_->final(); }

  void write(int addr, int data) { writes_.push_back({addr, data}); }
  void ref_rise() {
    if (!writes_.empty()) {
      top_->reg_we_i = 1;
      top_->reg_addr_i = writes_.front().first;
      top_->reg_wdata_i = writes_.front().second;
      writes_.pop_front();
    }
    top_->clk_i = 1;
    top_->eval();
    top_->reg_we_i = 0;
    top_->eval();
  }
  void ref_fall(bool sign, bool wide) {
    top_->sign_i = sign;
    top_->wide_i = wide;
    top_->eval();
    top_->clk_i = 0;
    top_->eval();
  }
  void divo(bool level) {
    top_->divo_i = level;
    top_->eval();
  }
  int read(int addr) {
    top_->reg_addr_i = addr;
    top_->eval();
    return top_->reg_rdata_o;
  }
  LogicOut out() const {
    LogicOut o;
    o.band = top_->band_o;
    o.trim = top_->trim_o;
    o.ltrim = top_->ltrim_o;
    o.ndiv = top_->ndiv_o;
    o.inj_en = top_->inj_en_o;
    o.cp_en = top_->cp_en_o;
    o.cal = top_->cal_o;
    o.vc_preset = top_->vc_preset_o;
    o.vc_top = top_->vc_top_o;
    o.vc_bot = top_->vc_bot_o;
    o.div_rst = top_->div_rst_o;
    o.lock = top_->lock_o;
    o.ref_lost = top_->ref_lost_o;
    return o;
  }

 private:
  std::unique_ptr<VerilatedContext> ctx_;
  std::unique_ptr<Vmdll_ctrl> top_;
  std::deque<std::pair<int, int>> writes_;
};
