* div: programmable divide-by-N (N = 10-16) of true single-phase clocked (TSPC) flops, clocked by the
* ring's mux tap x1 at 2.5-4.0 GHz. A 4-bit down counter s runs n, n-1, ..., 0 and loads n = N-1 at the
* clock after s == 0, so it runs free modulo N. The load uses the down count itself: at s == 0 the count
* s-1 is 1111, so d_i = (s-1)_i & (n_i | !ld) gives n. rst forces every D to 0 (s = 0, arm = 0); on release
* the counter loads n and runs. arm is s == 0 registered: high for one ring cycle in N.
* Every flop is clocked by ck = !x1 (the x1 falling edge), so arm and the state change half a ring period
* away from the x1 rising edge that opens the window; arm is a flop output and has no decode glitch.
* Ports: vreg vss (ring supply, 0.30-0.50 V), x1 (vreg, ring tap), n3 n2 n1 n0 (= N-1, static, vdd or vreg
* level), rst (vdd logic level, high = reset), arm (vreg, to win), divo (vreg, = s3, one rise every N
* cycles, to the logic through lvl).
* Sized by: counting right at 4 GHz down to the lowest vreg (window bench, figure div_vmin_v) with a
* small load on x1 (figure cin_x1_div_ff) and few devices (the loop runs simulate it). Each flop's state
* node has a weak keeper: the ring holds x1 high (ck low) up to the window timeout (~7 ns) while it waits.
* SLVT logic for speed near threshold (fan-out-1 inverter ~6 ps at 0.40 V, ~11 ps at 0.30 V, tt);
* RVT keepers, weak enough for the flop's third stage to overwrite.
.subckt div vreg vss x1 n3 n2 n1 n0 rst arm divo

* ---- clock: ck = !x1, one inverter (the ring's x1 node carries ~100x these fins, so its load is small)
Nckp ck x1 vreg vreg pmos_slvt l=20n nfin=8  ; drives 5 flops x 7 clock fins; one stage keeps x1-fall -> arm short
Nckn ck x1 vss vss nmos_slvt l=20n nfin=6
Cw_ck ck vss {0.15f*wire}

* ---- rstb = !rst (rst at vdd level: the PMOS gate sits above its source, hard off) --------------------
Nrsp rstb rst vreg vreg pmos_slvt l=20n nfin=1  ; static: minimum size
Nrsn rstb rst vss vss nmos_slvt l=20n nfin=1
Cw_rstb rstb vss {0.15f*wire}

* ---- borrows of the down count: b1 = sb0, b2 = !s0 & !s1, b3 = !s0 & !s1 & !s2, and complements -------
Nb2p1 pb2 s0 vreg vreg pmos_slvt l=20n nfin=2  ; b2 = NOR2(s0, s1); 2-PMOS stack: 2 fins
Nb2p2 b2 s1 pb2 vreg pmos_slvt l=20n nfin=2
Nb2n1 b2 s0 vss vss nmos_slvt l=20n nfin=1
Nb2n2 b2 s1 vss vss nmos_slvt l=20n nfin=1
Nbb2p bb2 b2 vreg vreg pmos_slvt l=20n nfin=1  ; bb2 = !b2 for the pass-gate XOR
Nbb2n bb2 b2 vss vss nmos_slvt l=20n nfin=1
Nb3p1 pb3a s0 vreg vreg pmos_slvt l=20n nfin=3  ; b3 = NOR3(s0, s1, s2), one level (critical: feeds ldb)
Nb3p2 pb3b s1 pb3a vreg pmos_slvt l=20n nfin=3  ; 3-PMOS stack: 3 fins each
Nb3p3 b3 s2 pb3b vreg pmos_slvt l=20n nfin=3
Nb3n1 b3 s0 vss vss nmos_slvt l=20n nfin=1
Nb3n2 b3 s1 vss vss nmos_slvt l=20n nfin=1
Nb3n3 b3 s2 vss vss nmos_slvt l=20n nfin=1
Nbb3p bb3 b3 vreg vreg pmos_slvt l=20n nfin=1  ; bb3 = !b3 for the pass-gate XOR
Nbb3n bb3 b3 vss vss nmos_slvt l=20n nfin=1
Cw_pb2 pb2 vss {0.15f*wire}
Cw_b2 b2 vss {0.15f*wire}
Cw_bb2 bb2 vss {0.15f*wire}
Cw_pb3a pb3a vss {0.15f*wire}
Cw_pb3b pb3b vss {0.15f*wire}
Cw_b3 b3 vss {0.15f*wire}
Cw_bb3 bb3 vss {0.15f*wire}

* ---- count bits c_i = s_i XOR b_i = b_i ? sb_i : s_i, two transmission gates each (1 fin: they drive
* one gate pair); c0 = sb0 needs none
Nc1a c1 sb0 sb1 vss nmos_slvt l=20n nfin=1  ; b1 = sb0 high: pass sb1
Nc1b c1 s0 sb1 vreg pmos_slvt l=20n nfin=1
Nc1c c1 s0 s1 vss nmos_slvt l=20n nfin=1  ; b1 low (s0 high): pass s1
Nc1d c1 sb0 s1 vreg pmos_slvt l=20n nfin=1
Nc2a c2 b2 sb2 vss nmos_slvt l=20n nfin=1
Nc2b c2 bb2 sb2 vreg pmos_slvt l=20n nfin=1
Nc2c c2 bb2 s2 vss nmos_slvt l=20n nfin=1
Nc2d c2 b2 s2 vreg pmos_slvt l=20n nfin=1
Nc3a c3 b3 sb3 vss nmos_slvt l=20n nfin=1
Nc3b c3 bb3 sb3 vreg pmos_slvt l=20n nfin=1
Nc3c c3 bb3 s3 vss nmos_slvt l=20n nfin=1
Nc3d c3 b3 s3 vreg pmos_slvt l=20n nfin=1
Cw_c1 c1 vss {0.15f*wire}
Cw_c2 c2 vss {0.15f*wire}
Cw_c3 c3 vss {0.15f*wire}

* ---- load: ldb = !(s == 0) = NAND2(b3, sb3) -------------------------------------------------------------
Nldp1 ldb b3 vreg vreg pmos_slvt l=20n nfin=2  ; fans out to 4 OAI211 (one NMOS + one PMOS each)
Nldp2 ldb sb3 vreg vreg pmos_slvt l=20n nfin=2
Nldn1 ldb b3 nld vss nmos_slvt l=20n nfin=3
Nldn2 nld sb3 vss vss nmos_slvt l=20n nfin=3
Cw_ldb ldb vss {0.15f*wire}
Cw_nld nld vss {0.15f*wire}

* ---- next state, complemented: d_ib = OAI211 = !((ldb | n_i) & c_i & rstb); the flop's third stage
* inverts it back, so its state node is s_i = (s-1)_i & (n_i | !ld) & !rst
Nd0n1 d0b ldb nd0a vss nmos_slvt l=20n nfin=2  ; ldb or n_i (n at vdd level: its PMOS is hard off)
Nd0n2 d0b n0 nd0a vss nmos_slvt l=20n nfin=2
Nd0n3 nd0a sb0 nd0b vss nmos_slvt l=20n nfin=2  ; 3-high NMOS path: 2 fins
Nd0n4 nd0b rstb vss vss nmos_slvt l=20n nfin=2
Nd0p1 pd0 ldb vreg vreg pmos_slvt l=20n nfin=2
Nd0p2 d0b n0 pd0 vreg pmos_slvt l=20n nfin=2
Nd0p3 d0b sb0 vreg vreg pmos_slvt l=20n nfin=1
Nd0p4 d0b rstb vreg vreg pmos_slvt l=20n nfin=1
Cw_d0b d0b vss {0.15f*wire}
Cw_nd0a nd0a vss {0.15f*wire}
Cw_nd0b nd0b vss {0.15f*wire}
Cw_pd0 pd0 vss {0.15f*wire}
Nd1n1 d1b ldb nd1a vss nmos_slvt l=20n nfin=2
Nd1n2 d1b n1 nd1a vss nmos_slvt l=20n nfin=2
Nd1n3 nd1a c1 nd1b vss nmos_slvt l=20n nfin=2
Nd1n4 nd1b rstb vss vss nmos_slvt l=20n nfin=2
Nd1p1 pd1 ldb vreg vreg pmos_slvt l=20n nfin=2
Nd1p2 d1b n1 pd1 vreg pmos_slvt l=20n nfin=2
Nd1p3 d1b c1 vreg vreg pmos_slvt l=20n nfin=1
Nd1p4 d1b rstb vreg vreg pmos_slvt l=20n nfin=1
Cw_d1b d1b vss {0.15f*wire}
Cw_nd1a nd1a vss {0.15f*wire}
Cw_nd1b nd1b vss {0.15f*wire}
Cw_pd1 pd1 vss {0.15f*wire}
Nd2n1 d2b ldb nd2a vss nmos_slvt l=20n nfin=2
Nd2n2 d2b n2 nd2a vss nmos_slvt l=20n nfin=2
Nd2n3 nd2a c2 nd2b vss nmos_slvt l=20n nfin=2
Nd2n4 nd2b rstb vss vss nmos_slvt l=20n nfin=2
Nd2p1 pd2 ldb vreg vreg pmos_slvt l=20n nfin=2
Nd2p2 d2b n2 pd2 vreg pmos_slvt l=20n nfin=2
Nd2p3 d2b c2 vreg vreg pmos_slvt l=20n nfin=1
Nd2p4 d2b rstb vreg vreg pmos_slvt l=20n nfin=1
Cw_d2b d2b vss {0.15f*wire}
Cw_nd2a nd2a vss {0.15f*wire}
Cw_nd2b nd2b vss {0.15f*wire}
Cw_pd2 pd2 vss {0.15f*wire}
Nd3n1 d3b ldb nd3a vss nmos_slvt l=20n nfin=2
Nd3n2 d3b n3 nd3a vss nmos_slvt l=20n nfin=2
Nd3n3 nd3a c3 nd3b vss nmos_slvt l=20n nfin=2
Nd3n4 nd3b rstb vss vss nmos_slvt l=20n nfin=2
Nd3p1 pd3 ldb vreg vreg pmos_slvt l=20n nfin=2
Nd3p2 d3b n3 pd3 vreg pmos_slvt l=20n nfin=2
Nd3p3 d3b c3 vreg vreg pmos_slvt l=20n nfin=1
Nd3p4 d3b rstb vreg vreg pmos_slvt l=20n nfin=1
Cw_d3b d3b vss {0.15f*wire}
Cw_nd3a nd3a vss {0.15f*wire}
Cw_nd3b nd3b vss {0.15f*wire}
Cw_pd3 pd3 vss {0.15f*wire}

* ---- arm flop's input: tcdb = !(s == 0 & !rst) = NAND3(b3, sb3, rstb) ------------------------------------
Ntdp1 tcdb b3 vreg vreg pmos_slvt l=20n nfin=1
Ntdp2 tcdb sb3 vreg vreg pmos_slvt l=20n nfin=1
Ntdp3 tcdb rstb vreg vreg pmos_slvt l=20n nfin=1
Ntdn1 tcdb b3 ntda vss nmos_slvt l=20n nfin=2  ; 3-NMOS stack: 2 fins (not critical: one flop load)
Ntdn2 ntda sb3 ntdb vss nmos_slvt l=20n nfin=2
Ntdn3 ntdb rstb vss vss nmos_slvt l=20n nfin=2
Cw_tcdb tcdb vss {0.15f*wire}
Cw_ntda ntda vss {0.15f*wire}
Cw_ntdb ntdb vss {0.15f*wire}

* ---- five TSPC flops, positive edge on ck (x1 falling). For a flop with input D:
*   stage 1 (p-latch, open while ck low): x = !D;  stage 2 (precharged while ck low): y = D once ck is high;
*   stage 3 (n-latch, open while ck high): state = !y = !D;  an output inverter;  a weak keeper on the state
*   node (RVT, 1 fin) holds it while ck stays low through a wait; the 2-fin stage-3 stack overwrites it.
* flop 0: D = d0b, state s0, output sb0
Nf0a1 f0a d0b vreg vreg pmos_slvt l=20n nfin=2  ; stage 1: 2-PMOS stack, 2 fins
Nf0a2 f0x ck f0a vreg pmos_slvt l=20n nfin=2
Nf0a3 f0x d0b vss vss nmos_slvt l=20n nfin=1
Nf0b1 f0y ck vreg vreg pmos_slvt l=20n nfin=1  ; precharge: 1 fin (a full half period to charge)
Nf0b2 f0y f0x f0b vss nmos_slvt l=20n nfin=2  ; evaluate: 2 fins
Nf0b3 f0b ck vss vss nmos_slvt l=20n nfin=2
Nf0c1 s0 f0y vreg vreg pmos_slvt l=20n nfin=2  ; stage 3 drives the state node: 2 fins to overwrite the keeper
Nf0c2 s0 ck f0c vss nmos_slvt l=20n nfin=2
Nf0c3 f0c f0y vss vss nmos_slvt l=20n nfin=2
Nf0q1 sb0 s0 vreg vreg pmos_slvt l=20n nfin=2  ; output inverter: 2 fins for 4-5 gate loads
Nf0q2 sb0 s0 vss vss nmos_slvt l=20n nfin=2
Nf0k1 s0 sb0 vreg vreg pmos_rvt l=20n nfin=1  ; keeper
Nf0k2 s0 sb0 vss vss nmos_rvt l=20n nfin=1
Cw_f0a f0a vss {0.15f*wire}
Cw_f0x f0x vss {0.15f*wire}
Cw_f0y f0y vss {0.15f*wire}
Cw_f0b f0b vss {0.15f*wire}
Cw_f0c f0c vss {0.15f*wire}
Cw_s0 s0 vss {0.15f*wire}
Cw_sb0 sb0 vss {0.15f*wire}
* flop 1: D = d1b, state s1, output sb1
Nf1a1 f1a d1b vreg vreg pmos_slvt l=20n nfin=2
Nf1a2 f1x ck f1a vreg pmos_slvt l=20n nfin=2
Nf1a3 f1x d1b vss vss nmos_slvt l=20n nfin=1
Nf1b1 f1y ck vreg vreg pmos_slvt l=20n nfin=1
Nf1b2 f1y f1x f1b vss nmos_slvt l=20n nfin=2
Nf1b3 f1b ck vss vss nmos_slvt l=20n nfin=2
Nf1c1 s1 f1y vreg vreg pmos_slvt l=20n nfin=2
Nf1c2 s1 ck f1c vss nmos_slvt l=20n nfin=2
Nf1c3 f1c f1y vss vss nmos_slvt l=20n nfin=2
Nf1q1 sb1 s1 vreg vreg pmos_slvt l=20n nfin=2
Nf1q2 sb1 s1 vss vss nmos_slvt l=20n nfin=2
Nf1k1 s1 sb1 vreg vreg pmos_rvt l=20n nfin=1
Nf1k2 s1 sb1 vss vss nmos_rvt l=20n nfin=1
Cw_f1a f1a vss {0.15f*wire}
Cw_f1x f1x vss {0.15f*wire}
Cw_f1y f1y vss {0.15f*wire}
Cw_f1b f1b vss {0.15f*wire}
Cw_f1c f1c vss {0.15f*wire}
Cw_s1 s1 vss {0.15f*wire}
Cw_sb1 sb1 vss {0.15f*wire}
* flop 2: D = d2b, state s2, output sb2
Nf2a1 f2a d2b vreg vreg pmos_slvt l=20n nfin=2
Nf2a2 f2x ck f2a vreg pmos_slvt l=20n nfin=2
Nf2a3 f2x d2b vss vss nmos_slvt l=20n nfin=1
Nf2b1 f2y ck vreg vreg pmos_slvt l=20n nfin=1
Nf2b2 f2y f2x f2b vss nmos_slvt l=20n nfin=2
Nf2b3 f2b ck vss vss nmos_slvt l=20n nfin=2
Nf2c1 s2 f2y vreg vreg pmos_slvt l=20n nfin=2
Nf2c2 s2 ck f2c vss nmos_slvt l=20n nfin=2
Nf2c3 f2c f2y vss vss nmos_slvt l=20n nfin=2
Nf2q1 sb2 s2 vreg vreg pmos_slvt l=20n nfin=2
Nf2q2 sb2 s2 vss vss nmos_slvt l=20n nfin=2
Nf2k1 s2 sb2 vreg vreg pmos_rvt l=20n nfin=1
Nf2k2 s2 sb2 vss vss nmos_rvt l=20n nfin=1
Cw_f2a f2a vss {0.15f*wire}
Cw_f2x f2x vss {0.15f*wire}
Cw_f2y f2y vss {0.15f*wire}
Cw_f2b f2b vss {0.15f*wire}
Cw_f2c f2c vss {0.15f*wire}
Cw_s2 s2 vss {0.15f*wire}
Cw_sb2 sb2 vss {0.15f*wire}
* flop 3: D = d3b, state s3, output sb3
Nf3a1 f3a d3b vreg vreg pmos_slvt l=20n nfin=2
Nf3a2 f3x ck f3a vreg pmos_slvt l=20n nfin=2
Nf3a3 f3x d3b vss vss nmos_slvt l=20n nfin=1
Nf3b1 f3y ck vreg vreg pmos_slvt l=20n nfin=1
Nf3b2 f3y f3x f3b vss nmos_slvt l=20n nfin=2
Nf3b3 f3b ck vss vss nmos_slvt l=20n nfin=2
Nf3c1 s3 f3y vreg vreg pmos_slvt l=20n nfin=2
Nf3c2 s3 ck f3c vss nmos_slvt l=20n nfin=2
Nf3c3 f3c f3y vss vss nmos_slvt l=20n nfin=2
Nf3q1 sb3 s3 vreg vreg pmos_slvt l=20n nfin=2
Nf3q2 sb3 s3 vss vss nmos_slvt l=20n nfin=2
Nf3k1 s3 sb3 vreg vreg pmos_rvt l=20n nfin=1
Nf3k2 s3 sb3 vss vss nmos_rvt l=20n nfin=1
Cw_f3a f3a vss {0.15f*wire}
Cw_f3x f3x vss {0.15f*wire}
Cw_f3y f3y vss {0.15f*wire}
Cw_f3b f3b vss {0.15f*wire}
Cw_f3c f3c vss {0.15f*wire}
Cw_s3 s3 vss {0.15f*wire}
Cw_sb3 sb3 vss {0.15f*wire}
* flop t: D = tcdb, state arm (s was 0), tcb only for its keeper; arm is taken straight from the state
* node, two gate delays sooner than through a buffer (x1 falls -> arm must settle before x1 rises, T/2 later)
Nfta1 fta tcdb vreg vreg pmos_slvt l=20n nfin=2
Nfta2 ftx ck fta vreg pmos_slvt l=20n nfin=2
Nfta3 ftx tcdb vss vss nmos_slvt l=20n nfin=1
Nftb1 fty ck vreg vreg pmos_slvt l=20n nfin=1
Nftb2 fty ftx ftb vss nmos_slvt l=20n nfin=2
Nftb3 ftb ck vss vss nmos_slvt l=20n nfin=2
Nftc1 arm fty vreg vreg pmos_slvt l=20n nfin=4  ; 4 fins: arm also drives win's 32-fin set-stack gate (~1 fF)
Nftc2 arm ck ftc vss nmos_slvt l=20n nfin=4
Nftc3 ftc fty vss vss nmos_slvt l=20n nfin=4
Nftq1 tcb arm vreg vreg pmos_slvt l=20n nfin=1  ; drives the keeper only
Nftq2 tcb arm vss vss nmos_slvt l=20n nfin=1
Nftk1 arm tcb vreg vreg pmos_rvt l=20n nfin=1
Nftk2 arm tcb vss vss nmos_rvt l=20n nfin=1
Cw_fta fta vss {0.15f*wire}
Cw_ftx ftx vss {0.15f*wire}
Cw_fty fty vss {0.15f*wire}
Cw_ftb ftb vss {0.15f*wire}
Cw_ftc ftc vss {0.15f*wire}
Cw_arm arm vss {0.15f*wire}
Cw_tcb tcb vss {0.15f*wire}

* ---- outputs -----------------------------------------------------------------------------------------
Ndvp divo sb3 vreg vreg pmos_slvt l=20n nfin=2  ; divo = s3: one lvl input
Ndvn divo sb3 vss vss nmos_slvt l=20n nfin=2
Cw_divo divo vss {0.15f*wire}
.ends div
