* pfd: phase-frequency detector of the tracking loop; compares refp with fb, the ring edge that
* injection replaces. refp sets up, fb sets dn; an AND reset with a delay ends both pulses, and a pulse
* made at each falling edge of refp (midway between injections) clears both detector flip-flops, so a
* detector that starts in the wrong state is not held there by injection.
* Ports (all vdd domain): vdd vss, refp (reference), fb (ring edge, vdd level from lvl),
*   lt4..lt0 (lock-point trim code, ahead of the up flip-flop; a replica at code 16 sits ahead of dn),
*   up upb dn dnb (pump steering, complementary pairs), sign, wide.
* sign: a flip-flop on the undelayed pair, clocked by refp rising, samples fb: sign = 1 when fb comes
*   before refp (the ring is early). Held for the whole reference cycle.
* wide: 1 when up or dn was still high 60 ps after its own rise in this cycle; a latch transparent
*   while refp is high, so it holds through refp's low half, where the logic samples it.
* Sized for: a reset pulse (up/dn width at zero offset) of ~25 ps and a wide threshold of ~57 ps of
*   pulse at tt, so that |fb - refp| = 20 ps reads 0 and 50 ps reads 1 at every corner (the threshold
*   in fb - refp is ~32 ps at tt, ~40 at ss, ~31 at ff). Every delay here is made of gates and gate
*   capacitance, none of ideal C, so the threshold and the reset pulse move together over corners.
*   Measured by benches/pfd.py (trst_ps, wide_fails, sign_fails, sign_zero_ps, tau0_ps, lt_lsb_ps,
*   lt_bracket_lsb, wrong_state_recovered).
.subckt pfd vdd vss refp fb lt4 lt3 lt2 lt1 lt0 up upb dn dnb sign wide

* ---- lock-point trim on refp, replica at code 16 on fb (the same cell), so lt = 16 is the centre
Xlt vdd vss refp cu lt4 lt3 lt2 lt1 lt0 trim         ; ~1.5 ps/LSB moves the pump's balance point
Xlr vdd vss fb cd vdd vss vss vss vss trim           ; replica at code 16: equal delay ahead of dn

* ---- reset: rstb = NOR(AND(qu, qd), clr), with AND(qu, qd) = NOR(qbu, qbd) taken from the flops'
* inner nodes; rst = NOT rstb clears the arming nodes. The loop qbu -> rx -> rstb -> qbu is three
* stages: the reset starts ~15 ps after the later flop is set and the pulse is ~25 ps at tt
Nrp1 rn0 qbu vdd vdd pmos_lvt l=20n nfin=2            ; NOR(qbu, qbd): the series PMOS make rx's rise,
Nrp2 rx qbd rn0 vdd pmos_lvt l=20n nfin=2             ;   the reset's timing edge
Nrn1 rx qbu vss vss nmos_lvt l=20n nfin=1
Nrn2 rx qbd vss vss nmos_lvt l=20n nfin=1
Nrnp1 rn1 rx vdd vdd pmos_lvt l=20n nfin=4           ; NOR(rx, clr): 4-fin PMOS stack for a fast
Nrnp2 rstb clr rn1 vdd pmos_lvt l=20n nfin=4         ;   release of the reset
Nrnn1 rstb rx vss vss nmos_lvt l=20n nfin=2
Nrnn2 rstb clr vss vss nmos_lvt l=20n nfin=2
Nrip rst rstb vdd vdd pmos_lvt l=20n nfin=2          ; rst for the arming clears
Nrin rst rstb vss vss nmos_lvt l=20n nfin=2

* ---- clear pulse at each falling edge of refp: clr = NOR(refp, refp delayed and inverted), ~40 ps
Ncd1p c1 refp vdd vdd pmos_lvt l=20n nfin=1
Ncd1n c1 refp vss vss nmos_lvt l=20n nfin=1
Ncd2p c2 c1 vdd vdd pmos_lvt l=20n nfin=1
Ncd2n c2 c1 vss vss nmos_lvt l=20n nfin=1
Ncd3p c3 c2 vdd vdd pmos_lvt l=20n nfin=1
Ncd3n c3 c2 vss vss nmos_lvt l=20n nfin=1
Nmcc2 vss c2 vss vss nmos_lvt l=80n nfin=8          ; gate-capacitor loads set the clear width (~40 ps at tt):
Nmcc3 vss c3 vss vss nmos_lvt l=80n nfin=8          ;   long enough to clear both flops and the wide latch
Ncnp1 cn1 refp vdd vdd pmos_lvt l=20n nfin=2         ; NOR(refp, c3)
Ncnp2 clr c3 cn1 vdd pmos_lvt l=20n nfin=2
Ncnn1 clr refp vss vss nmos_lvt l=20n nfin=1
Ncnn2 clr c3 vss vss nmos_lvt l=20n nfin=1

* ---- up flip-flop (clock cu). au: armed while cu is low; qbu: set low by cu rising while armed
Npa1u sau cu vdd vdd pmos_lvt l=20n nfin=2           ; arms au while cu is low...
Npa2u au rst sau vdd pmos_lvt l=20n nfin=2           ; ...and no reset
Nna1u au rst vss vss nmos_lvt l=20n nfin=2           ; reset disarms
Nkiun aub_u au vss vss nmos_lvt l=20n nfin=1         ; keeper: weak inverter loop holds au
Nkiup aub_u au vdd vdd pmos_lvt l=20n nfin=1
Nkbun au aub_u vss vss nmos_rvt l=40n nfin=1         ; RVT, 2xLmin: weak against the arming stack
Nkbup au aub_u vdd vdd pmos_rvt l=40n nfin=1
Nsu1 qbu cu xu1 vss nmos_lvt l=20n nfin=4            ; the timing edge: clock device next to the output
Nsu2 xu1 au xu2 vss nmos_lvt l=20n nfin=4            ; armed
Nsu3 xu2 rstb vss vss nmos_lvt l=20n nfin=4          ; no fight with the reset pull-up
Npru qbu rstb vdd vdd pmos_lvt l=20n nfin=4          ; reset pull-up
Nqup qu qbu vdd vdd pmos_lvt l=20n nfin=2            ; qu = flop output
Nqun qu qbu vss vss nmos_lvt l=20n nfin=2
Nkqun qbu qu vss vss nmos_rvt l=40n nfin=1           ; weak static keeper of qbu
Nkqup qbu qu vdd vdd pmos_rvt l=40n nfin=1

* ---- dn flip-flop (clock cd), the same as the up flip-flop
Npa1d sad cd vdd vdd pmos_lvt l=20n nfin=2
Npa2d ad rst sad vdd pmos_lvt l=20n nfin=2
Nna1d ad rst vss vss nmos_lvt l=20n nfin=2
Nkidn adb_d ad vss vss nmos_lvt l=20n nfin=1
Nkidp adb_d ad vdd vdd pmos_lvt l=20n nfin=1
Nkbdn ad adb_d vss vss nmos_rvt l=40n nfin=1
Nkbdp ad adb_d vdd vdd pmos_rvt l=40n nfin=1
Nsd1 qbd cd xd1 vss nmos_lvt l=20n nfin=4
Nsd2 xd1 ad xd2 vss nmos_lvt l=20n nfin=4
Nsd3 xd2 rstb vss vss nmos_lvt l=20n nfin=4
Nprd qbd rstb vdd vdd pmos_lvt l=20n nfin=4
Nqdp qd qbd vdd vdd pmos_lvt l=20n nfin=2
Nqdn qd qbd vss vss nmos_lvt l=20n nfin=2
Nkqdn qbd qd vss vss nmos_rvt l=40n nfin=1
Nkqdp qbd qd vdd vdd pmos_rvt l=40n nfin=1

* ---- outputs: up = two inverters, upb = pass gate + inverter (the pass gate stands for one inverter's
* delay), so the complementary pair crosses together at the pump's steering switches
Nou1p u1 qu vdd vdd pmos_lvt l=20n nfin=2
Nou1n u1 qu vss vss nmos_lvt l=20n nfin=2
Nou2p up u1 vdd vdd pmos_lvt l=20n nfin=3            ; drives the pump's PMOS steering gates
Nou2n up u1 vss vss nmos_lvt l=20n nfin=3
Nout1n u2 vdd qu vss nmos_lvt l=20n nfin=2           ; always-on pass gate
Nout1p u2 vss qu vdd pmos_lvt l=20n nfin=2
Nou3p upb u2 vdd vdd pmos_lvt l=20n nfin=3
Nou3n upb u2 vss vss nmos_lvt l=20n nfin=3
Nod1p d1 qd vdd vdd pmos_lvt l=20n nfin=2
Nod1n d1 qd vss vss nmos_lvt l=20n nfin=2
Nod2p dn d1 vdd vdd pmos_lvt l=20n nfin=3            ; drives the pump's NMOS steering gates
Nod2n dn d1 vss vss nmos_lvt l=20n nfin=3
Nodt1n d2 vdd qd vss nmos_lvt l=20n nfin=2
Nodt1p d2 vss qd vdd pmos_lvt l=20n nfin=2
Nod3p dnb d2 vdd vdd pmos_lvt l=20n nfin=3
Nod3n dnb d2 vss vss nmos_lvt l=20n nfin=3

* ---- sign flip-flop: master-slave on refp (undelayed), data fb (undelayed). Every node of the master is
* driven to the same state before each decision (fb low while refp is low), and the slave hangs off its own
* inverter, so no earlier reading reaches the master as it decides
Nckbp ckb refp vdd vdd pmos_lvt l=20n nfin=2         ; local clock pair, shared with the wide latch
Nckbn ckb refp vss vss nmos_lvt l=20n nfin=2
Nckp ck ckb vdd vdd pmos_lvt l=20n nfin=2
Nckn ck ckb vss vss nmos_lvt l=20n nfin=2
Nsm1n m1 ckb fb vss nmos_lvt l=20n nfin=1            ; master pass gate, open while refp is low
Nsm1p m1 ck fb vdd pmos_lvt l=20n nfin=1
Nsm2p m2 m1 vdd vdd pmos_lvt l=20n nfin=1
Nsm2n m2 m1 vss vss nmos_lvt l=20n nfin=1
Nsmf1p smf m2 vdd vdd pmos_lvt l=20n nfin=1          ; master feedback: a static inverter, no stacked
Nsmf1n smf m2 vss vss nmos_lvt l=20n nfin=1          ;   node left floating with the last reading...
Nsmf2n m1 ck smf vss nmos_lvt l=20n nfin=1           ; ...and a pass gate, closed while refp is high
Nsmf2p m1 ckb smf vdd pmos_lvt l=20n nfin=1
Nsmip mi m1 vdd vdd pmos_lvt l=20n nfin=1            ; the slave's own inverter: its held state kicks
Nsmin mi m1 vss vss nmos_lvt l=20n nfin=1            ;   back into mi, not into the master's loop
Nss1n s1 ck mi vss nmos_lvt l=20n nfin=1             ; slave pass gate, open while refp is high
Nss1p s1 ckb mi vdd pmos_lvt l=20n nfin=1
Nss2p s2 s1 vdd vdd pmos_lvt l=20n nfin=1
Nss2n s2 s1 vss vss nmos_lvt l=20n nfin=1
Nssf1p ssf1 s2 vdd vdd pmos_lvt l=20n nfin=1         ; slave feedback, closed while refp is low
Nssf2p s1 ck ssf1 vdd pmos_lvt l=20n nfin=1
Nssf2n s1 ckb ssf2 vss nmos_lvt l=20n nfin=1
Nssf1n ssf2 s2 vss vss nmos_lvt l=20n nfin=1
Nsop sign s1 vdd vdd pmos_lvt l=20n nfin=1           ; sign = fb at refp's rise
Nson sign s1 vss vss nmos_lvt l=20n nfin=1

* ---- wide: pulse-width detector. du, dd: qu, qd delayed ~60 ps; set = qu.du + qd.dd
Nwu1p wu1 qu vdd vdd pmos_lvt l=20n nfin=1
Nwu1n wu1 qu vss vss nmos_lvt l=20n nfin=1
Nwu2p wu2 wu1 vdd vdd pmos_lvt l=20n nfin=1
Nwu2n wu2 wu1 vss vss nmos_lvt l=20n nfin=1
Nwu3p wu3 wu2 vdd vdd pmos_lvt l=20n nfin=1
Nwu3n wu3 wu2 vss vss nmos_lvt l=20n nfin=1
Nwu4p du wu3 vdd vdd pmos_lvt l=20n nfin=1
Nwu4n du wu3 vss vss nmos_lvt l=20n nfin=1
Nmcu1 vss wu1 vss vss nmos_lvt l=80n nfin=5          ; gate-capacitor loads set the threshold (~57 ps with
*                                                     ; the set time); gate C tracks the gates over corners
Nmcu2 vss wu2 vss vss nmos_lvt l=80n nfin=5
Nmcu3 vss wu3 vss vss nmos_lvt l=80n nfin=5
Nwd1p wd1 qd vdd vdd pmos_lvt l=20n nfin=1
Nwd1n wd1 qd vss vss nmos_lvt l=20n nfin=1
Nwd2p wd2 wd1 vdd vdd pmos_lvt l=20n nfin=1
Nwd2n wd2 wd1 vss vss nmos_lvt l=20n nfin=1
Nwd3p wd3 wd2 vdd vdd pmos_lvt l=20n nfin=1
Nwd3n wd3 wd2 vss vss nmos_lvt l=20n nfin=1
Nwd4p dd wd3 vdd vdd pmos_lvt l=20n nfin=1
Nwd4n dd wd3 vss vss nmos_lvt l=20n nfin=1
Nmcd1 vss wd1 vss vss nmos_lvt l=80n nfin=5
Nmcd2 vss wd2 vss vss nmos_lvt l=80n nfin=5
Nmcd3 vss wd3 vss vss nmos_lvt l=80n nfin=5
* AOI22: sb = NOT(qu.du + qd.dd)
Nwan1 sb qu wa1 vss nmos_lvt l=20n nfin=3
Nwan2 wa1 du vss vss nmos_lvt l=20n nfin=3
Nwan3 sb qd wa2 vss nmos_lvt l=20n nfin=3
Nwan4 wa2 dd vss vss nmos_lvt l=20n nfin=3
Nwap1 wa3 qu vdd vdd pmos_lvt l=20n nfin=1
Nwap2 wa3 du vdd vdd pmos_lvt l=20n nfin=1
Nwap3 sb qd wa3 vdd pmos_lvt l=20n nfin=1
Nwap4 sb dd wa3 vdd pmos_lvt l=20n nfin=1
* clear of the wide latch: clr through three inverters, so the output latch has closed first
Nwc1p wc1 clr vdd vdd pmos_lvt l=20n nfin=1
Nwc1n wc1 clr vss vss nmos_lvt l=20n nfin=1
Nwc2p wc2 wc1 vdd vdd pmos_lvt l=20n nfin=1
Nwc2n wc2 wc1 vss vss nmos_lvt l=20n nfin=1
Nwc3p clrbw wc2 vdd vdd pmos_lvt l=20n nfin=1
Nwc3n clrbw wc2 vss vss nmos_lvt l=20n nfin=1
* SR latch of NANDs: wsr = NAND(sb, wsrb), wsrb = NAND(clrbw, wsr)
Nwl1n wsr sb wl1 vss nmos_lvt l=20n nfin=1
Nwl2n wl1 wsrb vss vss nmos_lvt l=20n nfin=1
Nwl1p wsr sb vdd vdd pmos_lvt l=20n nfin=2
Nwl2p wsr wsrb vdd vdd pmos_lvt l=20n nfin=1
Nwl3n wsrb clrbw wl2 vss nmos_lvt l=20n nfin=1
Nwl4n wl2 wsr vss vss nmos_lvt l=20n nfin=1
Nwl3p wsrb clrbw vdd vdd pmos_lvt l=20n nfin=1
Nwl4p wsrb wsr vdd vdd pmos_lvt l=20n nfin=1
* output latch, transparent while refp is high
Nwo1n w1 ck wsr vss nmos_lvt l=20n nfin=1
Nwo1p w1 ckb wsr vdd pmos_lvt l=20n nfin=1
Nwo2p w2 w1 vdd vdd pmos_lvt l=20n nfin=1
Nwo2n w2 w1 vss vss nmos_lvt l=20n nfin=1
Nwof1p wof1 w2 vdd vdd pmos_lvt l=20n nfin=1
Nwof2p w1 ck wof1 vdd pmos_lvt l=20n nfin=1
Nwof2n w1 ckb wof2 vss nmos_lvt l=20n nfin=1
Nwof1n wof2 w2 vss vss nmos_lvt l=20n nfin=1
Nwop wide w2 vdd vdd pmos_lvt l=20n nfin=1
Nwon wide w2 vss vss nmos_lvt l=20n nfin=1

* ---- wire loads on every local net
Cw_cu cu vss {0.15f*wire}
Cw_cd cd vss {0.15f*wire}
Cw_rn0 rn0 vss {0.15f*wire}
Cw_rx rx vss {0.15f*wire}
Cw_rn1 rn1 vss {0.15f*wire}
Cw_rstb rstb vss {0.15f*wire}
Cw_rst rst vss {0.15f*wire}
Cw_c1 c1 vss {0.15f*wire}
Cw_c2 c2 vss {0.15f*wire}
Cw_c3 c3 vss {0.15f*wire}
Cw_cn1 cn1 vss {0.15f*wire}
Cw_clr clr vss {0.15f*wire}
Cw_sau sau vss {0.15f*wire}
Cw_au au vss {0.15f*wire}
Cw_aub_u aub_u vss {0.15f*wire}
Cw_xu1 xu1 vss {0.15f*wire}
Cw_xu2 xu2 vss {0.15f*wire}
Cw_qbu qbu vss {0.15f*wire}
Cw_qu qu vss {0.15f*wire}
Cw_sad sad vss {0.15f*wire}
Cw_ad ad vss {0.15f*wire}
Cw_adb_d adb_d vss {0.15f*wire}
Cw_xd1 xd1 vss {0.15f*wire}
Cw_xd2 xd2 vss {0.15f*wire}
Cw_qbd qbd vss {0.15f*wire}
Cw_qd qd vss {0.15f*wire}
Cw_u1 u1 vss {0.15f*wire}
Cw_u2 u2 vss {0.15f*wire}
Cw_up up vss {0.15f*wire}
Cw_upb upb vss {0.15f*wire}
Cw_d1 d1 vss {0.15f*wire}
Cw_d2 d2 vss {0.15f*wire}
Cw_dn dn vss {0.15f*wire}
Cw_dnb dnb vss {0.15f*wire}
Cw_ckb ckb vss {0.15f*wire}
Cw_ck ck vss {0.15f*wire}
Cw_m1 m1 vss {0.15f*wire}
Cw_m2 m2 vss {0.15f*wire}
Cw_smf smf vss {0.15f*wire}
Cw_mi mi vss {0.15f*wire}
Cw_s1 s1 vss {0.15f*wire}
Cw_s2 s2 vss {0.15f*wire}
Cw_ssf1 ssf1 vss {0.15f*wire}
Cw_ssf2 ssf2 vss {0.15f*wire}
Cw_sign sign vss {0.15f*wire}
Cw_wu1 wu1 vss {0.15f*wire}
Cw_wu2 wu2 vss {0.15f*wire}
Cw_wu3 wu3 vss {0.15f*wire}
Cw_du du vss {0.15f*wire}
Cw_wd1 wd1 vss {0.15f*wire}
Cw_wd2 wd2 vss {0.15f*wire}
Cw_wd3 wd3 vss {0.15f*wire}
Cw_dd dd vss {0.15f*wire}
Cw_sb sb vss {0.15f*wire}
Cw_wa1 wa1 vss {0.15f*wire}
Cw_wa2 wa2 vss {0.15f*wire}
Cw_wa3 wa3 vss {0.15f*wire}
Cw_wc1 wc1 vss {0.15f*wire}
Cw_wc2 wc2 vss {0.15f*wire}
Cw_clrbw clrbw vss {0.15f*wire}
Cw_wsr wsr vss {0.15f*wire}
Cw_wsrb wsrb vss {0.15f*wire}
Cw_wl1 wl1 vss {0.15f*wire}
Cw_wl2 wl2 vss {0.15f*wire}
Cw_w1 w1 vss {0.15f*wire}
Cw_w2 w2 vss {0.15f*wire}
Cw_wof1 wof1 vss {0.15f*wire}
Cw_wof2 wof2 vss {0.15f*wire}
Cw_wide wide vss {0.15f*wire}
.ends pfd
