* win_b: behavioural select window, vreg domain.
* Ports as the transistor win: vreg vss arm x1 x3 inj_en win seli fb
*   arm (from div, vreg), x1 and x3 (ring taps, vreg), inj_en (vdd-level logic bit);
*   win, seli, fb: vreg-level outputs.
* A set-reset latch w: set by x1 high while x3 is low and arm is high (the window opens on x1 rising,
*   x3 has just fallen); reset tcl = 30 ps after x1 is low while x3 is high (just after the injected
*   falling edge of x1), or by the timeout. Reset wins; the latch holds by feeding back its own level.
*   The close delay (a gate chain in the transistor window) lets fb rise when a slow ring's x3 rises
*   after the injected edge, where the close condition comes with x3; it releases in 2 ps, well before
*   the next rising edge of x1.
* timeout: a ramp that runs while the window is open and reaches vreg/2 after tout = 6 ns
*   (1.5 reference periods); it clears at once when the window closes.
* win = w; seli = w AND inj_en; fb: a latch set by x3 high inside the window and cleared by x1 high
*   outside it, so fb rises with x3 inside the window, injected or not, and stays up until the next
*   rising edge of x1 after the window has closed. A slow ring's injected edge comes before its x3 rises,
*   and x3 then rises for a runt of about one stage (35 ps at 4 GHz): fb still gives the detector a
*   pulse of about half a ring period.
* Output RCs: tdg = 10 ps to mid-swing (refbuf_b's fb-path replica uses the same value for fb).
* Form as pfd_b: levels by tanh thresholds, targets as polynomials, nodes as RCs. vss is the deck's ground.
* Thresholds: kt = 30 /V on inputs, ki = 10 on internal 0..1 V nodes, 3 ps latches: each transition
*   spans a few 1 ps time steps, so edge times fall between steps and are not snapped to them.
.subckt win_b vreg vss arm x1 x3 inj_en win seli fb tdg=10p tcl=30p tout=6n tq=3p cg=1f co=10f kt=30 ki=10
+ cin=0.3f
Bha ha vss V = 0.5*(1 + tanh(kt*(v(arm) - 0.5*v(vreg))))
Bh1 h1 vss V = 0.5*(1 + tanh(kt*(v(x1) - 0.5*v(vreg))))
Bh3 h3 vss V = 0.5*(1 + tanh(kt*(v(x3) - 0.5*v(vreg))))
Bhi hi vss V = 0.5*(1 + tanh(kt*(v(inj_en) - 0.5*v(vreg))))
Bhw hw vss V = 0.5*(1 + tanh(ki*(v(w) - 0.5)))
* the timeout node is a slow ramp: a steep threshold
Bht ht vss V = 0.5*(1 + tanh(50*(v(ntm) - 0.5)))
Bhf hf vss V = 0.5*(1 + tanh(ki*(v(nf) - 0.5)))
* close condition !x1.x3, delayed tcl (released in 2 ps)
Bcc cc vss V = (1 - v(h1))*v(h3)
Bcd vss cd I = cg*0.6931*(v(cc) - v(cd))/(v(cc) > v(cd) ? tcl : 2p)
Ccd cd vss {cg}
Bhc hc vss V = 0.5*(1 + tanh(ki*(v(cd) - 0.5)))
* the latch: set = arm.x1.!x3, reset = delayed close + timeout
Btw tw vss V = (1 - v(hc))*(1 - v(ht))
+ *(1 - (1 - v(ha)*v(h1)*(1 - v(h3)))*(1 - v(hw)))
Rw tw w {tq/cg}
Cw w vss {cg}
* timeout ramp (0..1 V): 0.5 V after tout while open, cleared in tq when closed
Btm vss ntm I = cg*(v(hw)*0.5/tout - (1 - v(hw))*v(ntm)/tq)
Ctm ntm vss {cg}
Rtm ntm vss 1t
* fb latch: set by w.x3, cleared by x1.!w
Btf tf vss V = (1 - v(h1)*(1 - v(hw)))*(1 - (1 - v(hw)*v(h3))*(1 - v(hf)))
Rf tf nf {tq/cg}
Cf nf vss {cg}
* outputs
Bo1 o1 vss V = v(vreg)*v(hw)
Bo2 o2 vss V = v(vreg)*v(hw)*v(hi)
Bo3 o3 vss V = v(vreg)*v(hf)
Ro1 o1 win {tdg/0.6931/co}
Ro2 o2 seli {tdg/0.6931/co}
Ro3 o3 fb {tdg/0.6931/co}
Co1 win vss {co}
Co2 seli vss {co}
Co3 fb vss {co}
Cx1 x1 vss {cin}  ; input gates on the ring taps
Cx3 x3 vss {cin}
.ends win_b
