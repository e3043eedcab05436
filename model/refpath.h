// RefPath: refbuf -> trim -> pulse -> refd, against refbuf's replica path -> refp.
// Time reference of the model: refp rises at the reference edge t_ref, and fb rises at the ring's natural
// edge time t_nat (the fixed fb-path delay is carried by refbuf's replica, so it cancels). The skew bench
// measures e at trim code 16 with fb lined up on refp; the trim adds trim_lsb_s a code:
//   t_inj = t_ref + skew_e16_s + trim_lsb_s * (trim - 16) + jitter_ref,
// so that in a cycle with tau = t_fb - t_refp = 0 the injected-edge error e = t_inj - t_nat is the skew
// bench's e(code). refd stays high for refd_width_s (injection is possible while it is high).
#pragma once
#include "params.h"

class RefPath {
 public:
  // refbuf's delay common to refp and refd (a time origin only: it cancels in tau and e); it keeps every
  // refd edge after the reference edge that makes it, whatever the sign of the offsets
  static constexpr double kCommonDelayS = 200e-12;

  explicit RefPath(const Params& p)
      : e16_s_(p.get("skew_e16_s")), lsb_s_(p.get("trim_lsb_s")), width_s_(p.get("refd_width_s")) {}

  double inj_offset_s(int trim) const { return e16_s_ + lsb_s_ * (trim - 16); }  // t_inj - t_ref
  double width_s() const { return width_s_; }
  double lsb_s() const { return lsb_s_; }

 private:
  double e16_s_, lsb_s_, width_s_;
};
