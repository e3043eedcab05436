* hold: an edge's hold to the reference's falling edge (vdd): out rises with in and stays high until rst
* (the vdd-level reference) is low with in low; while rst is low out follows in. An SR latch of two NANDs:
* s = !in sets it, rst low resets it. The detector clears both flip-flops at refp's falling edge (design
* review C1), so refp, made from refd (a pulse of about 270 ps), is held to ref's falling edge here; fb
* passes an equal copy so that the two paths into the detector carry the same gates.
* Ports: vdd vss; in (vdd level: the tap's or fb's up-shifter); rst (ref, vdd level); out (to trim).
* Sized for a vdd-domain edge of a few ps: the timed edge is in up -> s down (Nsn) -> out up (Nap).
.subckt hold vdd vss in rst out
Nsp s in vdd vdd pmos_lvt l=20n nfin=2       ; s = !in
Nsn s in vss vss nmos_lvt l=20n nfin=2       ; timed edge (s falls): 2 fins into the NAND's 4 gate fins
* out = NAND(s, qb): rises as soon as s falls
Nap out s vdd vdd pmos_lvt l=20n nfin=2      ; timed edge (out rises); drives trim's 2-fin input
Nbp out qb vdd vdd pmos_lvt l=20n nfin=1
Nan out s x vss nmos_lvt l=20n nfin=2
Nbn x qb vss vss nmos_lvt l=20n nfin=2
* qb = NAND(rst, out): rst low resets (qb high, and out = !s = in)
Ncp qb rst vdd vdd pmos_lvt l=20n nfin=1
Ndp qb out vdd vdd pmos_lvt l=20n nfin=1
Ncn qb rst y vss nmos_lvt l=20n nfin=1
Ndn y out vss vss nmos_lvt l=20n nfin=1
Cw_s s vss {0.15f*wire}
Cw_x x vss {0.15f*wire}
Cw_y y vss {0.15f*wire}
Cw_qb qb vss {0.15f*wire}
Cw_out out vss {0.15f*wire}
.ends hold
