* refbuf: receiver of the 250 MHz reference (refi, for the pulse and the injection) and the detector's
* reference tap (refp, taken from refd itself).
* Ports: vdd (core supply), vreg (ring supply, for the tap's first stages), vss; ref (vdd-level clock
* through the source's impedance); refd (the pulse's output at the ring's mux: the tap's input); refp
* (vdd level, to the detector's refp); refi (vdd level, to pulse).
* Form: two inverters receive ref onto r2; two more make refi for the pulse. refp is tapped from refd, so
* that the pulse and everything ahead of refd are common to the injected edge and to refp, and their
* delay, mismatch and supply and band dependence cancel in the comparison. The tap copies the path from
* x3 to the detector that fb takes (design review R1): the window's fb-only inverter and fb NOR (window
* open), the same up-shifter, the same hold (held past ref's falling edge, so that the detector still
* clears at refp's falling edge, review C1) and a trim at code 16, the injection trim's centre, which sits on the
* fb path. With fb lined up on refp the injected edge then lands on the natural edge at code 16, but for
* the mux's two branches and the paths' mismatch: e = trim(code) - trim(16) + small residuals
* (benches/skew.py).
.subckt refbuf vdd vreg vss ref refd refp refi
* receiver: small first stage keeps the load on ref's source low (0.3 fF, << 1 ps with 200 ohm)
Nr1p r1 ref vdd vdd pmos_lvt l=20n nfin=2    ; 2 fins: restores a 25 ps input edge in one stage
Nr1n r1 ref vss vss nmos_lvt l=20n nfin=2    ; matched to Nr1p
Nr2p r2 r1 vdd vdd pmos_lvt l=20n nfin=4     ; 4 fins: drives refi's branch and the reset's RC
Nr2n r2 r1 vss vss nmos_lvt l=20n nfin=4     ; matched to Nr2p
* refi follows ref, into pulse
Ni1p i1 r2 vdd vdd pmos_lvt l=20n nfin=2
Ni1n i1 r2 vss vss nmos_lvt l=20n nfin=2
Ni2p refi i1 vdd vdd pmos_lvt l=20n nfin=2   ; drives pulse's first delay stage and NAND (3 gate fins)
Ni2n refi i1 vss vss nmos_lvt l=20n nfin=2
* the tap: refd -> a copy of the window's x3f inverter and fb NOR (window open, wb = 0) -> lvl -> hold
* -> trim at code 16 -> refp. Its inverter is refd's copy of the load x3f puts on x3.
Ngxp gx refd vreg vreg pmos_slvt l=20n nfin=4 ; as the window's Nx3fp
Ngxn gx refd vss vss nmos_slvt l=20n nfin=4  ; as Nx3fn: the timed edge (gx falls as refd rises)
Ngp2 gp vss vreg vreg pmos_slvt l=20n nfin=4 ; as Nfbp2 (the window's device, next to vreg), gate held at
*                                              wb = 0 (window open): gp sits at vreg before the edge, as pfb does
Ngp1 fbr gx gp vreg pmos_slvt l=20n nfin=4   ; as Nfbp1 (x3f's PMOS, next to fb): the timed edge
Ngn1 fbr vss vss vss nmos_slvt l=20n nfin=2  ; as Nfbn1, held off by wb = 0
Ngn2 fbr gx vss vss nmos_slvt l=20n nfin=2   ; as Nfbn2
Ngf1 vss fbr vss vss nmos_slvt l=20n nfin=1  ; dummy of the window's fbb inverter on fb (Nfbin)
Ngf2 vreg fbr vreg vreg pmos_slvt l=20n nfin=1 ; (Nfbip)
Xlv vdd vreg vss fbr tl lvl                  ; the same up-shifter as fb's
Xho vdd vss tl rrs th hold                   ; held until about 1 ns after ref's fall
* the hold's reset rrs = ref | (ref delayed about 1 ns), low from about 1 ns after ref falls until ref
* rises again: refp rises with the tap about 0.3 ns after ref and stays high about 2.7 ns a cycle, longer
* than half a reference period, so a slow ring that misses refd sees no zone of wrong-signed charge (with
* the reset at ref's fall refp was high about 1.7 ns, and a ring about 2.2 ns late found a stable false
* lock, design review of the reference tap); the reset ends at ref's rise, before the tap's edge, and
* the detector's clear at refp's fall comes after the logic samples sign and wide at ref's fall. Not on
* a timed path: its delay need not be precise.
Rdl r2 rd1 {145k*rscale}                     ; R*C = 1.45 ns: the inverter trips at ~0.7 RC
Cdl rd1 vss {10f*cscale}
Nd1p rd2 rd1 vdd vdd pmos_lvt l=20n nfin=1   ; rd2 = !(ref delayed); one fin: little crowbar current
Nd1n rd2 rd1 vss vss nmos_lvt l=20n nfin=1   ; on the slow ramp
Nrsp1 rrs r1 vdd vdd pmos_lvt l=20n nfin=1   ; rrs = NAND(r1, rd2) = ref | (ref delayed)
Nrsp2 rrs rd2 vdd vdd pmos_lvt l=20n nfin=1
Nrsn1 rrs r1 nrs vss nmos_lvt l=20n nfin=1
Nrsn2 nrs rd2 vss vss nmos_lvt l=20n nfin=1
Xtr vdd vss th refp vdd vss vss vss vss trim ; code 16: t4 = 1, t3..t0 = 0
Cw_r1 r1 vss {0.15f*wire}
Cw_r2 r2 vss {0.15f*wire}
Cw_i1 i1 vss {0.15f*wire}
Cw_refi refi vss {0.15f*wire}
Cw_gx gx vss {0.15f*wire}
Cw_gp gp vss {0.15f*wire}
Cw_fbr fbr vss {0.15f*wire}
Cw_tl tl vss {0.15f*wire}
Cw_th th vss {0.15f*wire}
Cw_rd1 rd1 vss {0.15f*wire}
Cw_rd2 rd2 vss {0.15f*wire}
Cw_rrs rrs vss {0.15f*wire}
Cw_nrs nrs vss {0.15f*wire}
Cw_refp refp vss {0.15f*wire}
.ends refbuf
