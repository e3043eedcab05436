* ring: three-stage ring oscillator of the MDLL, vreg domain: AOI22 select mux and two inverters, each
* node loaded by a 5-bit band bank (capbank) and a fixed MOS capacitor.
* Ports: vreg  regulated ring supply (= vctrl, 0.30-0.50 V)      vss  ground
*        refd  injected reference pulse (vreg level; a band bank here)   seli select: high passes refd (vreg)
*        bb4..bb0  band code, vdd or vreg levels (31 slowest, 0 fastest, 16 reset)
*        x1 = !(x3 & !seli | refd & seli) (mux out: div, win)   x2 (outbuf)   x3 (win, mux input)
* Sized by the ring bench (benches/ring.py): at vreg 0.40 V band 0 runs 4.8 GHz and band 31 2.1 GHz (tt),
* so that the bands hold 2.5-4.0 GHz at vreg 0.40 V at every corner. Ring current ~0.4 mA at band 16,
* 0.40 V, tt (ring_current_ua): by the estimate sigma^2 = (8/3)(kT/P)(vreg/Vchar) T, about 0.3 ps a cycle
* of thermal jitter at vreg/Vchar ~ 5 (budget 1.2 ps over N cycles); a 16x smaller ring would give ~1.4.
* Measured by the noise decks (benches/noise.py: impulse sensitivity by charge kicks, device noise by
* .noise at the cycle's bias points, band 16, 0.40 V): 0.214/0.276/0.168 ps a cycle at tt/ss/ff.
* SLVT for speed at 0.30 V; l=40n (2x Lmin) on every device of the ring path for flicker noise.
.subckt ring vreg vss refd seli bb4 bb3 bb2 bb1 bb0 x1 x2 x3
* !seli, made here on vreg
Nsbn selb seli vss vss nmos_slvt l=20n nfin=40    ; Lmin: selb must fall before x3 rises once seli has risen
Nsbp selb seli vreg vreg pmos_slvt l=20n nfin=40  ; drives the gates of Nmn2 and Nmp2
* seld = !selb, seli one more inverter late, drives the seli-gated devices (Nmn4, Nmp4): the mux switches
* make-before-break. When seli falls after the injected edge (x1 low, x3 high, refd high), selb turns the
* x3 branch's pull-down on before seld turns the refd branch's off, so x1 is held low by both while the
* select devices' gates move and m3 (left at vreg while seli is high) empties into x1: the half-period
* after the injected edge stays within 0.63 ps of the free one at bands 0, 16, 31, tt/ss/ff (window bench
* lock-point runs, with refd's bank below; with seli itself on Nmn4 and Nmp4 and refd's bank at band 16,
* 1.6/3.9/2.8 ps, design review M1; the tries are in the failure notes). When seli rises
* (x1 high, refd low) the pull-up holds x1 through both pairs for that inverter's delay.
Nsdn seld selb vss vss nmos_slvt l=20n nfin=40   ; as Nsbn: seld follows selb by one such delay
Nsdp seld selb vreg vreg pmos_slvt l=20n nfin=40

* AOI22 mux, x1 = !(x3 & selb | refd & seli)
* pull-down: two NAND-style branches, stacks of two, so twice the inverter's fins. In each branch the
* select device sits next to x1 and the data device next to vss: the data input of the branch that is not
* selected moves only m1 or m2, behind an off device (refd beside x1 made the free-running ring 2.5 %
* slower while refd was high).
Nmn2 x1 selb m1 vss nmos_slvt l=40n nfin=128  ; on while seli is low
Nmn1 m1 x3 vss vss nmos_slvt l=40n nfin=128    ; free-running edge
Nmn4 x1 seld m2 vss nmos_slvt l=40n nfin=128  ; on while seli is high (seld)
Nmn3 m2 refd vss vss nmos_slvt l=40n nfin=128  ; injected edge, as strong as the free-running one
* pull-up: two series pairs, x3-and-seli low or refd-and-selb low. With selb = !seli this conducts in
* exactly the states the textbook pull-up ((x3 | selb) in series with (refd | seli)) conducts in, but a
* refd pulse in a free-running cycle does not touch the pull-up at all, and the pair that holds x1 high
* while the window waits for refd is as strong as the free-running one, so it finishes a rising edge of
* x1 that the window opened in its middle (a weak textbook hold left x1 at 0.73 vreg in band 31 at ss,
* 0.30 V).
Nmp4 x1 seld m3 vreg pmos_slvt l=40n nfin=192  ; on while seli is low (seld); select next to x1, as in the
*   pull-down: x3's device there (tried) couples x3's rise into x1 during the injected edge, +3.5 ps at band 16
Nmp1 m3 x3 vreg vreg pmos_slvt l=40n nfin=192  ; free-running edge, 1.5x the NMOS fins (weaker PMOS)
Nmp2 x1 selb m4 vreg pmos_slvt l=40n nfin=192  ; on while seli is high
Nmp3 m4 refd vreg vreg pmos_slvt l=40n nfin=192  ; holds x1 high until refd rises; refd then loads the
*                                                  pulse like x3 loads the x2 -> x3 inverter
* inverters x1 -> x2 -> x3; P/N = 1.5 matches the drive of SLVT PMOS and NMOS at 0.30-0.50 V
Nin2 x2 x1 vss vss nmos_slvt l=40n nfin=64      ; 64 fins: ~0.4 mA ring current at 0.40 V (thermal jitter)
Nip2 x2 x1 vreg vreg pmos_slvt l=40n nfin=96
Nin3 x3 x2 vss vss nmos_slvt l=40n nfin=64
Nip3 x3 x2 vreg vreg pmos_slvt l=40n nfin=96

* fixed load on each node: sets band 0 at 4.75 GHz (0.40 V, tt). PMOS capacitors to vreg, inverted while
* the node is low, against the NMOS banks, inverted while it is high: rise and fall stay alike over the
* bands (x2 high 43-54 % of the period, band 0 to 31, at tt; all-NMOS loads gave 55-61 %)
Ncf1 vreg x1 vreg vreg pmos_slvt l=120n nfin=316
Ncf2 vreg x2 vreg vreg pmos_slvt l=120n nfin=316
Ncf3 vreg x3 vreg vreg pmos_slvt l=120n nfin=316

* band buffers on vreg: bbK (vdd or vreg level) -> bnK -> gK, the switch gates of the three banks;
* a vdd-level high only turns the first NMOS harder on (the vdd -> vreg crossing), so gK is vreg or 0
Nb0n bn0 bb0 vss vss nmos_slvt l=20n nfin=2
Nb0p bn0 bb0 vreg vreg pmos_slvt l=20n nfin=2
Nb0n2 g0 bn0 vss vss nmos_slvt l=20n nfin=4     ; static; 4 fins hold gK within 8 mV of its rail
*                                                   against the banks' kick-back (ss, 0.30 V)
Nb0p2 g0 bn0 vreg vreg pmos_slvt l=20n nfin=4
Nb1n bn1 bb1 vss vss nmos_slvt l=20n nfin=2
Nb1p bn1 bb1 vreg vreg pmos_slvt l=20n nfin=2
Nb1n2 g1 bn1 vss vss nmos_slvt l=20n nfin=4
Nb1p2 g1 bn1 vreg vreg pmos_slvt l=20n nfin=4
Nb2n bn2 bb2 vss vss nmos_slvt l=20n nfin=2
Nb2p bn2 bb2 vreg vreg pmos_slvt l=20n nfin=2
Nb2n2 g2 bn2 vss vss nmos_slvt l=20n nfin=4
Nb2p2 g2 bn2 vreg vreg pmos_slvt l=20n nfin=4
Nb3n bn3 bb3 vss vss nmos_slvt l=20n nfin=2
Nb3p bn3 bb3 vreg vreg pmos_slvt l=20n nfin=2
Nb3n2 g3 bn3 vss vss nmos_slvt l=20n nfin=4
Nb3p2 g3 bn3 vreg vreg pmos_slvt l=20n nfin=4
Nb4n bn4 bb4 vss vss nmos_slvt l=20n nfin=2
Nb4p bn4 bb4 vreg vreg pmos_slvt l=20n nfin=2
Nb4n2 g4 bn4 vss vss nmos_slvt l=20n nfin=4
Nb4p2 g4 bn4 vreg vreg pmos_slvt l=20n nfin=4

* band banks
Xk1 x1 vss g4 g3 g2 g1 g0 capbank
Xk2 x2 vss g4 g3 g2 g1 g0 capbank
Xk3 x3 vss g4 g3 g2 g1 g0 capbank
* refd's bank: the pulse drives refd into the mux with x3's loads at every band (the same bank as x3's,
* switched by the same gates), so the injected edge has the free edge's shape at every band (a bank held
* at band 16, in pulse, gave the injected edge a slower fall than x3's at band 0 and a faster one at 31)
Xk4 refd vss g4 g3 g2 g1 g0 capbank

* wire loads on every local net
Cw_x1 x1 vss {0.15f*wire}
Cw_x2 x2 vss {0.15f*wire}
Cw_x3 x3 vss {0.15f*wire}
Cw_m1 m1 vss {0.15f*wire}
Cw_m2 m2 vss {0.15f*wire}
Cw_m3 m3 vss {0.15f*wire}
Cw_m4 m4 vss {0.15f*wire}
Cw_selb selb vss {0.15f*wire}
Cw_seld seld vss {0.15f*wire}
Cw_bn0 bn0 vss {0.15f*wire}
Cw_bn1 bn1 vss {0.15f*wire}
Cw_bn2 bn2 vss {0.15f*wire}
Cw_bn3 bn3 vss {0.15f*wire}
Cw_bn4 bn4 vss {0.15f*wire}
Cw_g0 g0 vss {0.15f*wire}
Cw_g1 g1 vss {0.15f*wire}
Cw_g2 g2 vss {0.15f*wire}
Cw_g3 g3 vss {0.15f*wire}
Cw_g4 g4 vss {0.15f*wire}
.ends ring
