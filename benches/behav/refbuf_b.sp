* refbuf_b: behavioural reference receiver, vdd domain.
* Ports as the transistor refbuf: vdd vreg vss ref refp refi
*   refi: ref buffered (td), drives trim -> pulse -> refd (the injection path).
*   refp: ref buffered (td), then replicas of the cells on the other two paths, so that the detector
*   sees the injection path's delay at trim code 16 and the fb path's delay after x3:
*   trim at code 16 (tdo + 16*lsb, as trim_b), pulse front (tdp, vreg, as pulse_b),
*   the window's fb gate (tdfb, vreg, as win_b) and the up-shifter (tdl, as lvl_b).
*   In lock fb meets refp at the detector, so x3 rises with refd and e = lsb*(code - 16).
*   tfit = 8.5 ps more on refp: the behavioural mux passes refd's sharp edge 5.6 ps slower than x3's
*   ring-slope edge, and win_b's fb latch adds 2.9 ps over its one-gate replica; fitted in the
*   behavioural loop at N = 16, band 2 (e = +8.5 ps at trim 16 without it).
* Each stage: a tanh threshold at half its input's swing, then an RC of its delay (ln2*R*C to mid-swing).
*   The replica stages load their RCs as the cells they copy do (co on outputs, cg inside).
* vss is the deck's ground.
* Thresholds: kt = 30 /V: each transition spans a few 1 ps time steps, so edge times fall between
*   steps and are not snapped to them.
.subckt refbuf_b vdd vreg vss ref refp refi td=15p tdo=10p lsb=1.5p tdp=10p tdfb=10p tdl=15p
+ tfit=8.5p cg=1f co=10f kt=30 cin=0.5f
* receiver
Bt0 t0 vss V = v(vdd)*0.5*(1 + tanh(kt*(v(ref) - 0.5*v(vdd))))
Ri t0 refi {td/0.6931/co}
Ci refi vss {co}
Rb t0 rb {td/0.6931/co}
Cb rb vss {co}
* trim replica at code 16
Bt1 t1 vss V = v(vdd)*0.5*(1 + tanh(kt*(v(rb) - 0.5*v(vdd))))
R1 t1 r1 {(tdo + 16*lsb)/0.6931/co}
C1 r1 vss {co}
* pulse-front replica on vreg
Bt2 t2 vss V = v(vreg)*0.5*(1 + tanh(kt*(v(r1) - 0.5*v(vdd))))
R2 t2 r2 {tdp/0.6931/co}
C2 r2 vss {co}
* fb gate replica on vreg
Bt3 t3 vss V = v(vreg)*0.5*(1 + tanh(kt*(v(r2) - 0.5*v(vreg))))
R3 t3 r3 {tdfb/0.6931/co}
C3 r3 vss {co}
* up-shifter replica to vdd, with tfit
Bt4 t4 vss V = v(vdd)*0.5*(1 + tanh(kt*(v(r3) - 0.5*v(vreg))))
Rp t4 refp {(tdl + tfit)/0.6931/co}
Cp refp vss {co}
Cin ref vss {cin}  ; receiver input gate
.ends refbuf_b
