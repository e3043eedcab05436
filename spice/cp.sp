* cp: charge pump of the tracking loop, current-steering. The source and the sink run all the time and
* are steered either to vcp (up, dn high) or to a dump node dmp. Why steering rather than switches at the
* sources: the sources never turn off, so there is no turn-on transient and no charge shared from a
* source's drain node; the steered nodes np, nn sit at dmp ~ vcp whichever way they are switched.
* The sink is a 1:1 mirror of the diode at ibias (Icp = 20 uA). An amplifier sets the PMOS source so that
* the idle dump node (which only the source feeds and only the sink drains) stays at vcp: the same two
* devices that feed vcp then carry equal currents at vcp's voltage. Up and dn match at any vcp in
* 0.30-0.50 V, and by construction the sources' Vth mismatch is nulled (the amplifier's offset is not: it
* acts through the sources' output conductance). Half-size dummies on vcp, driven in opposite phase,
* take back the switches' gate-drain kicks (clock feedthrough).
* Ports (vdd domain): vdd vss, up upb dn dnb (from pfd, complementary pairs), en (high: pump on; low:
*   both sources off, vcp left to the filter), ibias (20 uA pushed in by bias), vcp (to lf).
* Sized for: Icp = 20 uA with 0.165 V across the source at vcp 0.50 V, ss (vdd 0.665 V) and 0.30 V
*   across the sink at vcp 0.30 V. Measured by benches/pfd.py (icp_ua, cp_mismatch_pct at vcp
*   0.30/0.40/0.50 V, cp_off_na, and the lock point tau0_ps with the detector).
.subckt cp vdd vss up upb dn dnb en ibias vcp

* ---- enable
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1
Nenn enb en vss vss nmos_lvt l=20n nfin=1

* ---- bias: the diode at ibias and its gate line vbn, cut off when en is low
Nbd ibias ibias vss vss nmos_lvt l=40n nfin=2        ; 2xLmin for matching; 10 uA/fin gives Vgs ~0.43 V
Ntgn vbn en ibias vss nmos_lvt l=20n nfin=1          ; pass gate on the gate line (no DC current)
Ntgp vbn enb ibias vdd pmos_lvt l=20n nfin=1
Nvbo vbn enb vss vss nmos_lvt l=20n nfin=1           ; en low: sink and amplifier tail off
Cvbn vbn vss {50f*cscale}                            ; with the pass gate, filters the gate line

* ---- sink: Icp = 20 uA, 1:1 copy of the diode
Nsk nn vbn vss vss nmos_lvt l=40n nfin=2             ; same size as the diode; Vdsat ~0.12 V < 0.27 V at vcp 0.30
Nswn vcp dn nn vss nmos_slvt l=20n nfin=6            ; steering to vcp; SLVT keeps it in triode at vcp 0.50
Nswnd dmp dnb nn vss nmos_slvt l=20n nfin=6          ; steering to the dump
Ndmn vcp dnb vcp vss nmos_slvt l=20n nfin=3          ; dummy: half of Nswn, opposite phase

* ---- source: a 4x mirror of the amplifier's output branch (pg), so that the amplifier sets it
Nsrc np pg vdd vdd pmos_slvt l=40n nfin=16           ; 4x Nl1; 16 fins put it in weak inversion, saturated at ~0.1 V (vcp 0.50, ss)
Nswp vcp upb np vdd pmos_slvt l=20n nfin=8           ; steering to vcp; 8 fins: ~30 mV drop, the rest of 0.165 V is the source's
Nswpd dmp up np vdd pmos_slvt l=20n nfin=8           ; steering to the dump
Ndmp vcp up vcp vdd pmos_slvt l=20n nfin=4           ; dummy: half of Nswp, opposite phase
Npgo pg en vdd vdd pmos_lvt l=20n nfin=1             ; en low: source off
Cdmp dmp vss {400f*cscale}                           ; the loop's one pole; 20 uA x 20 ps of imbalance moves dmp 1 mV

* ---- amplifier: dmp above vcp takes tail current away from the diode Nl1, so the source gives less.
* Diode loads: one integrating pole (dmp), so the loop is first order and settles within a cycle
Nat tail vbn vss vss nmos_lvt l=40n nfin=1           ; 10 uA tail, from the same gate line
Na1 pg vcp tail vss nmos_slvt l=20n nfin=8           ; SLVT, 8 fins: Vgs ~0.17 V leaves the tail 0.13 V at vcp 0.30
Na2 am dmp tail vss nmos_slvt l=20n nfin=8
Nl1 pg pg vdd vdd pmos_slvt l=40n nfin=4             ; 5 uA at balance; x4 in Nsrc gives the 20 uA of the sink
Nl2 am am vdd vdd pmos_slvt l=40n nfin=4             ; the same load on the other side

* ---- wire loads
Cw_enb enb vss {0.15f*wire}
Cw_vbn vbn vss {0.15f*wire}
Cw_nn nn vss {0.15f*wire}
Cw_np np vss {0.15f*wire}
Cw_pg pg vss {0.15f*wire}
Cw_dmp dmp vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_am am vss {0.15f*wire}
Cw_vcp vcp vss {0.15f*wire}
.ends cp
