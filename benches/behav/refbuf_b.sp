* refbuf_b: behavioural reference receiver and the detector's reference tap, vdd domain.
* Ports as the transistor refbuf: vdd vreg vss ref refd refp refi
*   refi: ref buffered (td), drives pulse -> refd (the injection path).
*   refp: refd's tap, through replicas of the cells that fb passes after x3: the window's fb gate (tdfb,
*   vreg, as win_b), the up-shifter (tdl, as lvl_b), the hold (tdh, as hold_b: high from the tap's rise
*   until ref falls) and a trim at code 16 (tdo + 16*lsb, as trim_b). In lock fb meets refp at the
*   detector, so x3 rises with refd and e = lsb*(code - 16) + the two mux branches' difference.
*   tfit = 0: the former fit (8.5 ps, the behavioural mux's slower refd edge against a replica of the
*   pulse) has no counterpart with refp taken from refd itself; not refitted.
* Each stage: a tanh threshold at half its input's swing, then an RC of its delay (ln2*R*C to mid-swing).
* vss is the deck's ground. kt = 30 /V: each transition spans a few 1 ps time steps.
.subckt refbuf_b vdd vreg vss ref refd refp refi td=15p tdo=10p lsb=1.5p tdfb=10p tdl=15p tdh=8p
+ tfit=0 cg=1f co=10f kt=30 cin=0.5f
* receiver
Bt0 t0 vss V = v(vdd)*0.5*(1 + tanh(kt*(v(ref) - 0.5*v(vdd))))
Ri t0 refi {td/0.6931/co}
Ci refi vss {co}
* the tap: fb gate replica on vreg, from refd
Bt3 t3 vss V = v(vreg)*0.5*(1 + tanh(kt*(v(refd) - 0.5*v(vreg))))
R3 t3 r3 {tdfb/0.6931/co}
C3 r3 vss {co}
* up-shifter replica to vdd
Bt4 t4 vss V = v(vdd)*0.5*(1 + tanh(kt*(v(r3) - 0.5*v(vreg))))
R4 t4 r4 {tdl/0.6931/co}
C4 r4 vss {co}
* hold: high from r4's rise until ref is low with r4 low
Bh th vss V = v(vdd)*0.5*(1 + tanh(kt*(max(v(r4), min(v(rh), v(ref))) - 0.5*v(vdd))))
Rh th rh {tdh/0.6931/co}
Ch rh vss {co}
* trim replica at code 16
Bt5 t5 vss V = v(vdd)*0.5*(1 + tanh(kt*(v(rh) - 0.5*v(vdd))))
Rp t5 refp {(tdo + 16*lsb + tfit)/0.6931/co}
Cp refp vss {co}
Cin ref vss {cin}  ; receiver input gate
Crd refd vss {cg}  ; the tap's inverter on refd
.ends refbuf_b
