* refbuf: receiver of the 250 MHz reference; refi for injection, refp for the detector (vdd, vreg).
* Ports: vdd (core supply), vreg (ring supply, for the replicas), vss; ref (vdd-level clock through the
* source's impedance); refp (vdd level, to the detector's refp); refi (vdd level, to trim, then pulse).
* Form: two inverters receive ref onto r2, which feeds two equal two-inverter branches. refi's branch
* drives the injection trim. refp's branch carries a replica of everything between the two edges that
* the loop compares and the edge that injection replaces (design review R1), so that with fb lined up
* with refp the injected edge lands on the ring's natural edge at trim code 16:
*   - a trim at code 16 (the injection trim's centre),
*   - pulse's rising-edge path (NAND with the pulse-ending input held high, two vreg inverters, the
*     ring-sized output inverter; the first stage of pulse's delay line as load), giving rd, a copy of refd,
*   - rd loaded as refd and x3 are (band-16 capacitor bank, the ring's fixed capacitor, the mux's gates),
*   - the fb path: the window's x3 inverter and fb NOR (window open), then an lvl up-shifter.
* refp keeps ref's duty cycle (the replica passes both edges): the detector clears at refp's falling edge.
* Static error of the injected edge: e = trim(code) - trim(16) + small residuals; sized so that e at
* codes 0 and 31 brackets zero by >= 5 LSB at every corner and vreg 0.30-0.50 V: benches/skew.py.
.subckt refbuf vdd vreg vss ref refp refi
* receiver: small first stage keeps the load on ref's source low (0.3 fF, << 1 ps with 200 ohm)
Nr1p r1 ref vdd vdd pmos_lvt l=20n nfin=2    ; 2 fins: restores a 25 ps input edge in one stage
Nr1n r1 ref vss vss nmos_lvt l=20n nfin=2    ; matched to Nr1p
Nr2p r2 r1 vdd vdd pmos_lvt l=20n nfin=4     ; 4 fins: drives both branches (fan-out 2)
Nr2n r2 r1 vss vss nmos_lvt l=20n nfin=4     ; matched to Nr2p
* injection branch: refi follows ref
Ni1p i1 r2 vdd vdd pmos_lvt l=20n nfin=2     ; equal to Np1p: the two branches match
Ni1n i1 r2 vss vss nmos_lvt l=20n nfin=2
Ni2p refi i1 vdd vdd pmos_lvt l=20n nfin=2   ; equal to Np2p; drives trim's 2-fin input
Ni2n refi i1 vss vss nmos_lvt l=20n nfin=2
* detector branch, first the copy of refi's branch
Np1p p1 r2 vdd vdd pmos_lvt l=20n nfin=2     ; equal to Ni1p
Np1n p1 r2 vss vss nmos_lvt l=20n nfin=2
Np2p p2 p1 vdd vdd pmos_lvt l=20n nfin=2     ; equal to Ni2p; drives the replica trim
Np2n p2 p1 vss vss nmos_lvt l=20n nfin=2
* trim at code 16: t4 = 1, t3..t0 = 0
Xtr vdd vss p2 p3 vdd vss vss vss vss trim
* pulse's rising-edge path, with pulse's sizes; the pulse-ending input (d5 there) is held at vdd
Nd1p pd1 p3 vdd vdd pmos_lvt l=80n nfin=1    ; load copy of pulse's first delay stage (N1p) on trim's out
Nd1n pd1 p3 vss vss nmos_lvt l=80n nfin=1    ; as pulse's N1n
Ndc1 vss pd1 vss vss nmos_lvt l=80n nfin=10  ; as pulse's Nc1: the stage's Miller load matches
Nan pn p3 m vss nmos_lvt l=20n nfin=2        ; as pulse's Nan (timed edge)
Nbn m vdd vss vss nmos_lvt l=20n nfin=2      ; as pulse's Nbn, gate held at vdd as d5 is before the edge
Nap pn p3 vreg vreg pmos_slvt l=20n nfin=1   ; as pulse's Nap
Nbp pn vdd vreg vreg pmos_slvt l=20n nfin=1  ; as pulse's Nbp, held off
Na1p pa pn vreg vreg pmos_slvt l=20n nfin=2  ; as pulse's Na1p
Na1n pa pn vss vss nmos_slvt l=20n nfin=1    ; as pulse's Na1n
Nb1p pb pa vreg vreg pmos_slvt l=40n nfin=9  ; as pulse's Nb1p (the x2-like edge)
Nb1n pb pa vss vss nmos_slvt l=40n nfin=6    ; as pulse's Nb1n
Nop rd pb vreg vreg pmos_slvt l=40n nfin=96  ; as pulse's output inverter (the ring's inverter)
Non rd pb vss vss nmos_slvt l=40n nfin=64
* rd's loads, as refd's: the ring's capacitor bank at band 16 and fixed capacitor (as on x3), the mux's
* refd gates; the window's x3 inverter is the replica's own first stage below (pulse has a dummy of it)
Xcb rd vss vreg vss vss vss vss capbank       ; band 16: bb4 on, the rest off, as on x3
Ncf vreg rd vreg vreg pmos_slvt l=120n nfin=316 ; as the ring's fixed capacitor on x3 (PMOS to vreg)
Nmd1 vss rd vss vss nmos_slvt l=40n nfin=128  ; dummy of the mux's refd NMOS (Nmn3)
Nmd2 vreg rd vreg vreg pmos_slvt l=40n nfin=192 ; dummy of the mux's refd PMOS (Nmp3)
* fb path replica: the window's x3 -> fb path with the window open (wb = 0): x3b = !x3, fb = NOR2(wb, x3b)
Ngxp gx rd vreg vreg pmos_slvt l=20n nfin=10 ; as the window's x3 inverter (Nx3p)
Ngxn gx rd vss vss nmos_slvt l=20n nfin=8    ; as Nx3n: its pull-down is the timed edge (x3b falls)
Ngd1 vss gx vss vss nmos_slvt l=20n nfin=40  ; dummy of x3b's other NMOS gates in the window (Nbx3, Nax3)
Ngd2 vreg gx vreg vreg pmos_slvt l=20n nfin=40 ; dummy of x3b's other PMOS gates (Nbrx3, Narx3)
Ngp1 gp gx vreg vreg pmos_slvt l=20n nfin=4  ; as Nfbp1 (x3b's PMOS, next to vreg)
Ngp2 fbr vss gp vreg pmos_slvt l=20n nfin=4  ; as Nfbp2, gate held at wb = 0 (window open)
Ngn1 fbr vss vss vss nmos_slvt l=20n nfin=2  ; as Nfbn1, held off by wb = 0
Ngn2 fbr gx vss vss nmos_slvt l=20n nfin=2   ; as Nfbn2
Ngf1 vss fbr vss vss nmos_slvt l=20n nfin=1  ; dummy of the window's fbb inverter on fb (Nfbin)
Ngf2 vreg fbr vreg vreg pmos_slvt l=20n nfin=1 ; (Nfbip)
Xlv vdd vreg vss fbr refp lvl                ; the same up-shifter as fb's
Cw_r1 r1 vss {0.15f*wire}
Cw_r2 r2 vss {0.15f*wire}
Cw_i1 i1 vss {0.15f*wire}
Cw_refi refi vss {0.15f*wire}
Cw_p1 p1 vss {0.15f*wire}
Cw_p2 p2 vss {0.15f*wire}
Cw_p3 p3 vss {0.15f*wire}
Cw_pd1 pd1 vss {0.15f*wire}
Cw_pn pn vss {0.15f*wire}
Cw_m m vss {0.15f*wire}
Cw_pa pa vss {0.15f*wire}
Cw_pb pb vss {0.15f*wire}
Cw_rd rd vss {0.15f*wire}
Cw_gx gx vss {0.15f*wire}
Cw_gp gp vss {0.15f*wire}
Cw_fbr fbr vss {0.15f*wire}
Cw_refp refp vss {0.15f*wire}
.ends refbuf
