* win: the self-timed select window of the ring's mux, in the ring's vreg domain. Two latches share one
* condition: set by x1 rising while arm is high (set = arm & x1 & !x3: x3 has just fallen when x1 rises),
* reset by x1 low AND x3 high, i.e. just after the injected falling edge of x1.
*   wb (window, low = open) gives win and fb = win & x3 (x3 rising inside the window; falls when it
*   closes, which waits for fb), and starts the timeout; it opens in every armed cycle, injecting or not
*   (the skip test's fb).
*   sb (select, low = open) also needs inj_en; seli = !sb through one wide inverter into the ring's mux.
*   With inj_en low, or with the window closed, seli is held by that same inverter's NMOS, so a window
*   that injects nothing leaves the mux's seli node (and x1's edges) as in every free cycle.
* The timeout, an RC of the kit's passives charged from win (t ~ R*C*ln(vreg/(vreg - v_th)) ~ 0.7 RC,
* nearly independent of vreg), resets both latches when the reference never comes, so the ring (held high
* by the mux while refd is low) runs on.
* seli switches while x3 and refd agree: it rises two gate delays after x1 rises (x3 low, refd low, until
* x3 rises two ring stages later) and falls once x1 has finished falling, ~45 ps after it (x3 high, refd
* high, until x3 falls two ring stages later), so that its switching lands off x1's edges.
* Ports: vreg vss (ring supply, 0.30-0.50 V), arm (vreg, from div), x1 x3 (vreg, ring taps), inj_en (vdd
* logic level, static around injections), win (vreg), seli (vreg, to the ring's mux), fb (vreg, to lvl).
* Sized by: seli switching inside the span where x3 and refd agree, at band 0 (window bench, figure
* agree_margin_ps), half-periods untouched by a window and by an injection at the lock point
* (halfper_dev_ps, design review R2), a small load on x1
* and x3 (cin_x1_win_ff, cin_x3_win_ff) and timeout_ns ~ 6 ns (> T_ref at every corner).
* SLVT for speed near threshold; RVT for the keepers and the timer's discharge (leakage).
.subckt win vreg vss arm x1 x3 inj_en win seli fb

* ---- x3's two inverters, the only load win puts on x3 ---------------------------------------------------
* x3f = !x3 drives only the fb NOR, so the compared path x3 -> fb (against refbuf's tap of refd) holds one
* small, lightly loaded stage: with one inverter for the NOR and the latches (86 fins of load, a slow x3b
* edge), 15 mV on its devices moved fb 0.25-0.28 ps/mV and made most of the replica skew's spread
* (design review M4). refbuf's tap copies x3f and the NOR on refd; pulse carries a dummy of x3b there.
Nx3fp x3f x3 vreg vreg pmos_slvt l=20n nfin=4  ; 6 gate fins of load (Nfbp1, Nfbn2): fan-out ~1
Nx3fn x3f x3 vss vss nmos_slvt l=20n nfin=4    ; timed edge: x3f falls as x3 rises, and fb rises
Cw_x3f x3f vss {0.15f*wire}
* x3b = !x3 for the latches' set and reset stacks
Nx3p x3b x3 vreg vreg pmos_slvt l=20n nfin=10  ; x3b must rise within the mux delay (~27 ps at band 0) after
Nx3n x3b x3 vss vss nmos_slvt l=20n nfin=8     ; x3 falls, set ready before x1 rises: 80 gate fins of load
Cw_x3b x3b vss {0.15f*wire}

* ---- select latch sb (low = open): drives the seli inverter, so its stacks are wide (the ring's x1 node is
* ~50x their gate load); x1 -> sb -> seli -> the ring's !seli: three stages from x1 to the mux --------------
* set = arm & x1 & x3b & inj_en; x1 arrives last, so it sits next to sb; inj_en (vdd level) at the bottom
Nbx1 sb x1 nb1 vss nmos_slvt l=20n nfin=32  ; 32 fins: seli crosses ~30 ps after x1 and the ring's !seli
Nbx3 nb1 x3b nb2 vss nmos_slvt l=20n nfin=32  ; falls ~30 ps before x3 rises (band 0, 0.40 V, tt; 12 fins: 16 ps)
Nbar nb2 arm nb3 vss nmos_slvt l=20n nfin=32
Nbie nb3 inj_en vss vss nmos_slvt l=20n nfin=32  ; full vdd on its gate: the stack's least resistance
* reset = !x1 & x3 (x3b low); x1 arrives last, next to sb
Nbrx1 sb x1 nbr vreg pmos_lvt l=20n nfin=48  ; LVT: conducts only once x1 is well below vreg/2: seli falls
*   42-46 ps after x1 (bands 0-31, tt, 0.40 V), after x1's edge and before x3 falls (~70 ps at band 0).
*   seli's fall and selb's rise kick x1, and the ring's m3 node (left at vreg while seli is high) empties
*   into it: at 33 ps (32 SLVT fins) that landed while x2 rose, +4 to +5 ps on the low half after the
*   injected edge; at 57-70 ps it lands just before x3 falls at band 0, -2 to -4 ps. 48 LVT fins balance
*   band 0 (-1.6 ps) against bands 16 and 31 (+0.9, +0.5 ps; window bench, lock-point runs at tt)
Nbrx3 nbr x3b vreg vreg pmos_slvt l=20n nfin=32
Nbhold sb inj_en vreg vreg pmos_slvt l=20n nfin=4  ; inj_en low holds sb high (at vdd the gate is hard off)
Nbto sb tq vreg vreg pmos_slvt l=20n nfin=2  ; timeout (x3 is high by then, so the set stack is off)
Nbkp sb seli vreg vreg pmos_rvt l=20n nfin=1  ; keeper: weak inverter seli -> sb, overwritten by either stack
Nbkn sb seli vss vss nmos_rvt l=20n nfin=1
Cw_sb sb vss {0.15f*wire}
Cw_nb1 nb1 vss {0.15f*wire}
Cw_nb2 nb2 vss {0.15f*wire}
Cw_nb3 nb3 vss {0.15f*wire}
Cw_nbr nbr vss {0.15f*wire}
* seli = !sb into the ring's ~21 fF seli input; its NMOS also holds seli low in every free cycle
Nslp seli sb vreg vreg pmos_slvt l=20n nfin=48  ; sb -> seli ~15 ps at 0.40 V
Nsln seli sb vss vss nmos_slvt l=20n nfin=32
Cw_seli seli vss {0.15f*wire}

* ---- window latch wb (low = open): win, fb and the timer; small, it only drives local gates ---------------
Nax1 wb x1 na1 vss nmos_slvt l=20n nfin=8  ; set, as the select latch without inj_en
Nax3 na1 x3b na2 vss nmos_slvt l=20n nfin=8
Naar na2 arm vss vss nmos_slvt l=20n nfin=8
* reset = !x1 & x3 & fb: the window closes only once fb has risen, so that a reference that injects before
* x3 rises (a ring late by more than the mux delay) still gets its fb edge, ~3 gate delays wide
Narx1 wb x1 nar1 vreg pmos_slvt l=20n nfin=8  ; reset: not timed (latch B closes the mux's window)
Narx3 nar1 x3b nar2 vreg pmos_slvt l=20n nfin=8
Narfb nar2 fbb vreg vreg pmos_slvt l=20n nfin=8
Nato wb tq vreg vreg pmos_slvt l=20n nfin=2  ; timeout
Nakp wb win vreg vreg pmos_rvt l=20n nfin=1  ; keeper
Nakn wb win vss vss nmos_rvt l=20n nfin=1
Cw_wb wb vss {0.15f*wire}
Cw_na1 na1 vss {0.15f*wire}
Cw_na2 na2 vss {0.15f*wire}
Cw_nar1 nar1 vss {0.15f*wire}
Cw_nar2 nar2 vss {0.15f*wire}
* win = !wb: keeper gate, timer resistor and the port
Nwp win wb vreg vreg pmos_slvt l=20n nfin=2
Nwn win wb vss vss nmos_slvt l=20n nfin=2
Cw_win win vss {0.15f*wire}

* ---- fb = win & x3 = NOR2(wb, x3f): rises with x3 inside the window, falls when it closes ----------------
Nfbp2 pfb wb vreg vreg pmos_slvt l=20n nfin=4  ; the window's device next to vreg: pfb is at vreg when x3
*                                                 rises, as in refbuf's tap (its copy tied on)
Nfbp1 fb x3f pfb vreg pmos_slvt l=20n nfin=4    ; the timed edge; drives one lvl input (~10 fins)
Nfbn1 fb wb vss vss nmos_slvt l=20n nfin=2
Nfbn2 fb x3f vss vss nmos_slvt l=20n nfin=2
Nfbip fbb fb vreg vreg pmos_slvt l=20n nfin=1  ; fbb = !fb for the window's reset
Nfbin fbb fb vss vss nmos_slvt l=20n nfin=1
Cw_pfb pfb vss {0.15f*wire}
Cw_fb fb vss {0.15f*wire}
Cw_fbb fbb vss {0.15f*wire}

* ---- timeout: tmo charges from win through Rto, Cto; discharged by wb when the window closes --------
Rto win tmo {820k*rscale}  ; R*C = 8.6 ns: the first inverter trips at ~0.55 vreg, 6.8 ns at tt, 0.40 V
Cto tmo vss {10.5f*cscale}
Ntod tmo wb vss vss nmos_rvt l=20n nfin=2  ; RVT: low leakage against the 0.2 uA charge; empties Cto in ~0.2 ns
Cw_tmo tmo vss {0.15f*wire}
* three inverters square the slow ramp; tq low resets both latches, then wb high empties tmo, releasing tq
Nt1p tq1 tmo vreg vreg pmos_lvt l=20n nfin=1  ; LVT, one fin: little crowbar current on the slow ramp
Nt1n tq1 tmo vss vss nmos_lvt l=20n nfin=1
Nt2p tq2 tq1 vreg vreg pmos_slvt l=20n nfin=1
Nt2n tq2 tq1 vss vss nmos_slvt l=20n nfin=1
Nt3p tq tq2 vreg vreg pmos_slvt l=20n nfin=1
Nt3n tq tq2 vss vss nmos_slvt l=20n nfin=1
Cw_tq1 tq1 vss {0.15f*wire}
Cw_tq2 tq2 vss {0.15f*wire}
Cw_tq tq vss {0.15f*wire}
.ends win
