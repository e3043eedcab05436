* pulse: refd, a pulse of about 270 ps from each rising edge of the trimmed reference (vdd -> vreg).
* Ports: vdd (core supply), vreg (ring supply), vss; in (vdd level, trim's out); out (refd, vreg level,
* into the ring's mux).
* Form: a vdd delay line makes d5 = !in about 270 ps late; a NAND on vreg, driven straight from the
* vdd-level in and d5 (the vdd -> vreg crossing), gives pn = !(in & d5); two vreg inverters make b, whose
* falling edge is built like x2's; the output inverter is a copy of the ring's x2 -> x3 inverter and
* carries x3's loads (the fixed capacitor, dummies of the window's two x3 inverters here; the band bank,
* switched by the band as x3's, and the mux's gates in the ring), so the mux sees refd with vreg levels
* and x3's edge at every band. The injected edge is out rising:
* in -> pn -> a -> b -> out. refbuf carries a replica of that path, same devices and loads, so its delay
* cancels in e; pulse and refbuf copy the ring's stage sizes and follow them when the ring changes.
* Sized for pulse_width_ps >= 200 (half a period at 2.5 GHz) at ff, the shortest case: 216 ps at ff,
* 268 ps at tt, 346 ps at ss (vreg 0.50 V, the shortest); measured by benches/skew.py (pulse_width_ps).
.subckt pulse vdd vreg vss in out
* delay line: five vdd inverters, long and thin, each loaded by a gate capacitor that is in inversion on
* the edge that ends the pulse (NMOS on a falling node, PMOS on a rising one)
N1p d1 in vdd vdd pmos_lvt l=80n nfin=1      ; 4xLmin, one fin: a slow stage with little area; first stage
N1n d1 in vss vss nmos_lvt l=80n nfin=1      ; is also the only load the line puts on trim's output
Nc1 vss d1 vss vss nmos_lvt l=80n nfin=10    ; d1 falls: NMOS cap in inversion, ~1 fF
N2p d2 d1 vdd vdd pmos_lvt l=80n nfin=1      ; as N1p
N2n d2 d1 vss vss nmos_lvt l=80n nfin=1      ; as N1n
Nc2 vdd d2 vdd vdd pmos_lvt l=80n nfin=10    ; d2 rises: PMOS cap to vdd in inversion, ~1 fF
N3p d3 d2 vdd vdd pmos_lvt l=80n nfin=1      ; as N1p
N3n d3 d2 vss vss nmos_lvt l=80n nfin=1      ; as N1n
Nc3 vss d3 vss vss nmos_lvt l=80n nfin=10    ; as Nc1
N4p d4 d3 vdd vdd pmos_lvt l=80n nfin=1      ; as N1p
N4n d4 d3 vss vss nmos_lvt l=80n nfin=1      ; as N1n
Nc4 vdd d4 vdd vdd pmos_lvt l=80n nfin=10    ; as Nc2
N5p d5 d4 vdd vdd pmos_lvt l=80n nfin=1      ; last stage drives only the NAND's two gates
N5n d5 d4 vss vss nmos_lvt l=80n nfin=1      ; 10 fins on Nc1-Nc4: refd 268-306 ps wide at tt
* NAND on vreg with vdd-level gates (the vdd -> vreg crossing); in's NMOS next to pn, d5's at vss, so the
* node m is already discharged when in rises and the injected edge does not depend on m's history
Nan pn in m vss nmos_lvt l=20n nfin=2        ; timed edge: full vdd of gate drive; drives one small inverter
Nbn m d5 vss vss nmos_lvt l=20n nfin=2       ; as Nan (series pair)
Nap pn in vreg vreg pmos_slvt l=20n nfin=1   ; SLVT: Vsg is only vreg when its gate falls to 0
Nbp pn d5 vreg vreg pmos_slvt l=20n nfin=1   ; ends the pulse: pn rises when d5 falls
* two vreg inverters build the x2-like edge on b: b's fall is set by a vreg-driven pull-down into the
* output inverter's gate, in the ring's ratio of drive to load, so it tracks x2 over vreg and corner
Na1p a pn vreg vreg pmos_slvt l=20n nfin=2   ; small: its only load is Nb1's gates
Na1n a pn vss vss nmos_slvt l=20n nfin=1
Nb1p b a vreg vreg pmos_slvt l=40n nfin=9    ; 6/9 fins into the output inverter's 160 gate fins: b falls
Nb1n b a vss vss nmos_slvt l=40n nfin=6      ; in 30-54 ps at vreg 0.50-0.30 V (x2: 44-64 ps, tt, band 16)
* output inverter on vreg: the ring's x2 -> x3 inverter, driving x3's loads (the bank and mux gates in the ring)
Nop out b vreg vreg pmos_slvt l=40n nfin=96  ; as the ring's Nip3: refd rises in 46-76 ps (x3: 44-68 ps)
Non out b vss vss nmos_slvt l=40n nfin=64    ; as the ring's Nin3
Ncf vreg out vreg vreg pmos_slvt l=120n nfin=316 ; as the ring's fixed capacitor on x3 (PMOS to vreg); refd's
*                                                  band bank is in the ring, switched by the band as x3's
* a dummy of the window's latch inverter (x3b) with its gate loads; refbuf's tap puts the copy of x3f on refd
Nxp xd out vreg vreg pmos_slvt l=20n nfin=10 ; as the window's Nx3p (x3b, the latches' inverter)
Nxn xd out vss vss nmos_slvt l=20n nfin=8    ; as the window's Nx3n
Nxd1 vss xd vss vss nmos_slvt l=20n nfin=40  ; x3b's NMOS gates in the window: Nbx3 32, Nax3 8
Nxd2 vreg xd vreg vreg pmos_slvt l=20n nfin=40 ; x3b's PMOS gates: Nbrx3 32, Narx3 8
Cw_xd xd vss {0.15f*wire}
Cw_d1 d1 vss {0.15f*wire}
Cw_d2 d2 vss {0.15f*wire}
Cw_d3 d3 vss {0.15f*wire}
Cw_d4 d4 vss {0.15f*wire}
Cw_d5 d5 vss {0.15f*wire}
Cw_pn pn vss {0.15f*wire}
Cw_m m vss {0.15f*wire}
Cw_a a vss {0.15f*wire}
Cw_b b vss {0.15f*wire}
Cw_out out vss {0.15f*wire}
.ends pulse
