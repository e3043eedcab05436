* lf: loop filter. C1 on vcp integrates the pump's charge; R from vcp to vctrl with C2 on vctrl takes
* the per-cycle step off the regulator's reference (vctrl = vreg's set point).
* Ports: vdd vss (for the switch drivers), vcp (pump output), vctrl (to ldo vref), preset (vdd level:
*   high connects vcp and vctrl to vpre), vpre (0.40 V from bias), cal (vdd level: high switches
*   C1b out, so C1 + C2 halves and the loop settles twice as fast with the same pump current).
* Sized for: C1 + C2 = 4 pF, per-cycle gain G = Icp (d ln f/dV) / ((C1 + C2) f_ref) ~ 0.05 at Icp 20 uA,
*   2.5 /V; C2 <= C1/4; R-C2 pole 1/(2 pi R C2) >= 20 MHz at every corner (28 MHz at tt, 21 MHz at ss).
*   Values are the lines C1a, C1b, C2, R1 below. Measured with the pump by benches/pfd.py.
.subckt lf vdd vss vcp vctrl preset vpre cal
C1a vcp vss {1.2p*cscale}                            ; part of C1 that stays in calibration
C1b vcp c1bb {2.0p*cscale}                           ; switched part: C1 = 3.2 pF; 2.0 of 4.0 pF out in cal
R1 vcp vctrl {7k*rscale}                             ; pole with C2 at 28 MHz (tt); 7 kOhm is 10.8 nV/rtHz
C2 vctrl vss {0.8p*cscale}                           ; C2 = C1/4

* ---- C1b's switch on its bottom plate: at vss an NMOS has the full 0.7 V of drive (a pass gate's PMOS
* would add nothing there); RVT for low leakage while open. Closed unless cal is high; preset closes it.
Nsw c1bb calon vss vss nmos_rvt l=20n nfin=10        ; ~0.4 kOhm: with C1b a zero at ~200 MHz
Npi presetb preset vdd vdd pmos_lvt l=20n nfin=1     ; presetb
Nni presetb preset vss vss nmos_lvt l=20n nfin=1
Ncn1 calon cal cx vss nmos_lvt l=20n nfin=1          ; calon = NAND(cal, presetb)
Ncn2 cx presetb vss vss nmos_lvt l=20n nfin=1
Ncp1 calon cal vdd vdd pmos_lvt l=20n nfin=1
Ncp2 calon presetb vdd vdd pmos_lvt l=20n nfin=1

* ---- preset: pass gates from vpre; RVT for low leakage off (a leak into vcp is a lock-point offset)
Npv1n vcp preset vpre vss nmos_rvt l=20n nfin=2      ; ~2-4 kOhm at mid-rail: 4 pF preset in ~10 ns
Npv1p vcp presetb vpre vdd pmos_rvt l=20n nfin=2
Npv2n vctrl preset vpre vss nmos_rvt l=20n nfin=2
Npv2p vctrl presetb vpre vdd pmos_rvt l=20n nfin=2

* ---- wire loads
Cw_c1bb c1bb vss {0.15f*wire}
Cw_presetb presetb vss {0.15f*wire}
Cw_calon calon vss {0.15f*wire}
Cw_cx cx vss {0.15f*wire}
Cw_vctrl vctrl vss {0.15f*wire}
.ends lf
