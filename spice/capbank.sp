* capbank: 5-bit binary-weighted MOS-capacitor band bank on one ring node (vreg domain).
* Ports: n    ring node (x1, x2 or x3), swings 0..vreg
*        vss  ground
*        bb4..bb0  switch gates, vreg levels from the ring's band buffers (high = load switched in)
* Bit k is an SLVT NMOS capacitor, gate on n, channel (source and drain) on c_k, and an NMOS switch from
* c_k to vss. Switch on: the channel is held at vss and the gate-channel capacitance loads n. Switch off:
* c_k floats and only the overlap capacitance, in series with c_k's own, stays on n. The gate of every
* switch sits at vreg, so its on-resistance does not move with vdd (design review R6).
* Sized by the ring bench (benches/ring.py, step_pct and the tuning curves): the three banks span 2.28x in
* frequency at vreg 0.40 V, tt (band 0 -> 31), with the largest step, 4.2 %, at band 0; unit 28 fins.
.subckt capbank n vss bb4 bb3 bb2 bb1 bb0
* capacitors: l=120n (6x Lmin) so the switched channel capacitance dwarfs the overlap that stays when off;
* SLVT so the channel inverts low in the 0..vreg swing (0.3 V at the window's low end)
Nc0 c0 n c0 vss nmos_slvt l=120n nfin=28   ; LSB, 1 unit; 28 fins keep c0's wire load a small part of it
Nc1 c1 n c1 vss nmos_slvt l=120n nfin=56   ; 2 units
Nc2 c2 n c2 vss nmos_slvt l=120n nfin=112  ; 4 units
Nc3 c3 n c3 vss nmos_slvt l=120n nfin=224  ; 8 units
Nc4 c4 n c4 vss nmos_slvt l=120n nfin=448  ; MSB, 16 units
* switches: l=20n for the least resistance; half the capacitor's fins (16 for 28 on the LSB)
Ns0 c0 bb0 vss vss nmos_slvt l=20n nfin=16
Ns1 c1 bb1 vss vss nmos_slvt l=20n nfin=32
Ns2 c2 bb2 vss vss nmos_slvt l=20n nfin=64
Ns3 c3 bb3 vss vss nmos_slvt l=20n nfin=128
Ns4 c4 bb4 vss vss nmos_slvt l=20n nfin=256
Cw_c0 c0 vss {0.15f*wire}
Cw_c1 c1 vss {0.15f*wire}
Cw_c2 c2 vss {0.15f*wire}
Cw_c3 c3 vss {0.15f*wire}
Cw_c4 c4 vss {0.15f*wire}
.ends capbank
