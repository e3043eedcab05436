* lvl: one-bit up-shifter from the vreg domain (0.30-0.50 V swing) to vdd levels, non-inverting.
* Ports: vdd (core supply), vreg (ring supply), vss, in (vreg level), out (vdd level).
* Form: a cross-coupled (DCVS) pair whose PMOS pull-ups are stacked under input-gated PMOS: with in
* high at vreg, that PMOS has only vdd - vreg of Vsg and throttles the fight against the pull-down. A
* local vreg inverter makes the complement; a vdd inverter on nb gives out. No static path once
* settled, only leakage (lvl_static_na).
* The rising edge (fb into the detector) is the timing edge: nb falls straight from in. The falling
* edge waits for the complement and for na: in -> inb -> na -> nb -> out.
* Sized at vreg 0.30 V, the slow end, for lvl_delay_ps, lvl_delay_dvreg_ps_per_10mv and
* lvl_delay_sigma_ps (threshold mismatch), with lvl_cin_ff small; all measured by benches/xbuf.py.
.subckt lvl vdd vreg vss in out
* complement on vreg: only the falling-input path waits for it
Nmi inb in vss vss nmos_slvt l=20n nfin=1     ; inb falling (in rising) is off the timing path: one fin
Npi inb in vreg vreg pmos_slvt l=20n nfin=3   ; inb rising starts out falling: 3 fins, in->inb 16 -> 9 ps at vreg 0.30 V
* pull-downs driven from vreg levels: SLVT, the only flavour with drive at 0.30 V of gate (~8 uA/fin)
Nm1 nb in vss vss nmos_slvt l=20n nfin=5      ; out rising: 5 fins beat the throttled stack; a 6th gains 1.4 ps for 11 % more cin
Nm2 na inb vss vss nmos_slvt l=20n nfin=4     ; na falls to open nb's pull-up (out falling)
* nb pull-up: input-gated PMOS in series with the cross-coupled PMOS
Np1a s1 in vdd vdd pmos_rvt l=20n nfin=1      ; RVT, one fin: near off at Vsg = vdd - vreg; 2 fins add 4 ps of rise at 0.30 V
Np1b nb na s1 vdd pmos_slvt l=20n nfin=2      ; SLVT, 2 fins: nb crosses vdd/2 ~10 ps after na falls
* na pull-up: only restores the latch and stops the stack's leakage, not on a timing path
Np2a s2 inb vdd vdd pmos_rvt l=20n nfin=1     ; RVT, one fin: weak against Nm2
Np2b na nb s2 vdd pmos_rvt l=20n nfin=1       ; RVT, one fin: weak against Nm2
* output inverter on vdd
Npo out nb vdd vdd pmos_lvt l=20n nfin=2      ; drives a flip-flop clock input (~ a 2-fin inverter), nb->out ~5 ps
Nno out nb vss vss nmos_lvt l=20n nfin=2      ; matched to Npo
Cw_inb inb vss {0.15f*wire}
Cw_na na vss {0.15f*wire}
Cw_nb nb vss {0.15f*wire}
Cw_s1 s1 vss {0.15f*wire}
Cw_s2 s2 vss {0.15f*wire}
Cw_out out vss {0.15f*wire}
.ends lvl
