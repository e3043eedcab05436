* trim: 5-bit switched-load delay, about 1.5 ps per LSB, monotonic by construction (vdd domain).
* Ports: vdd, vss; in (vdd level); out (vdd level, same polarity as in); t4 t3 t2 t1 t0 (static vdd-level
* code bits, MSB first; code 0 is the fastest, 31 the slowest). The timed edge is in rising -> out rising.
* Form: inverter -> node n1 loaded by binary NMOS gate capacitors -> inverter. Each capacitor's channel
* (source and drain tied, node sK) is driven by a small inverter from tK: tK = 1 holds sK at vss, so the
* falling n1 edge (0.70 -> 0.35 V) sees the full inversion capacitance; tK = 0 holds sK at vdd, the gate
* never exceeds its channel and only the overlap capacitance is left. A driven (not floating) channel keeps
* the off state defined: a floating channel was pushed below vss by n1's fall and turned its switch back on.
* Sized for trim_lsb_ps (1.5 ps per step) with the least delay at code 0; bit K is 2^K unit cells
* (capacitor fins and pull-down fins scale together), so every step is one unit and the code is monotonic:
* alone, driven by two inverters and loaded by two, steps of 1.44-1.54 ps (tt), 1.43-1.56 (ss), 1.52-1.60
* (ff), 16 ps at code 0 (tt). Measured in the loop's path by benches/skew.py (trim_lsb_ps, e_ps_code0/31).
.subckt trim vdd vss in out t4 t3 t2 t1 t0
* input inverter: drives n1 and its capacitors; 2 fins set the delay per fF (about 5 ps/fF at tt)
N1p n1 in vdd vdd pmos_lvt l=20n nfin=2      ; resets n1 on the falling input; not on the timed edge
N1n n1 in vss vss nmos_lvt l=20n nfin=2      ; timed edge: n1 falls through this pull-down; 2 fins: 1.5 ps per unit
* output inverter: restores the slow n1 edge; small input load keeps the code-0 delay low
N2p out n1 vdd vdd pmos_lvt l=20n nfin=2     ; timed edge: out rises; drives the detector's fb or refp input
N2n out n1 vss vss nmos_lvt l=20n nfin=2     ; matched to N2p
* capacitors: NMOS gate on n1, channel on sK; l=80n (4xLmin) raises the on/off ratio of the gate
* capacitance (inversion over overlap): 16 ps at code 0 against 21 ps at l=40n for the same LSB;
* 2 fins a unit, one LSB
Nc0 s0 n1 s0 vss nmos_lvt l=80n nfin=2       ; bit 0: 1 unit
Nc1 s1 n1 s1 vss nmos_lvt l=80n nfin=4       ; bit 1: 2 units
Nc2 s2 n1 s2 vss nmos_lvt l=80n nfin=8       ; bit 2: 4 units
Nc3 s3 n1 s3 vss nmos_lvt l=80n nfin=16      ; bit 3: 8 units
Nc4 s4 n1 s4 vss nmos_lvt l=80n nfin=32      ; bit 4: 16 units
* channel drivers: sK = !tK. The pull-down carries the channel charge during the edge: one fin a unit keeps
* its R*C the same for every bit, so the weights stay binary. The pull-up only holds sK at vdd.
Ns0 s0 t0 vss vss nmos_lvt l=20n nfin=1      ; 1 fin per unit
Ns1 s1 t1 vss vss nmos_lvt l=20n nfin=2      ; 1 fin per unit
Ns2 s2 t2 vss vss nmos_lvt l=20n nfin=4      ; 1 fin per unit
Ns3 s3 t3 vss vss nmos_lvt l=20n nfin=8      ; 1 fin per unit
Ns4 s4 t4 vss vss nmos_lvt l=20n nfin=16     ; 1 fin per unit
Np0 s0 t0 vdd vdd pmos_lvt l=20n nfin=1      ; holds s0 at vdd; the overlap charge it carries is small
Np1 s1 t1 vdd vdd pmos_lvt l=20n nfin=1      ; as Np0
Np2 s2 t2 vdd vdd pmos_lvt l=20n nfin=1      ; as Np0
Np3 s3 t3 vdd vdd pmos_lvt l=20n nfin=2      ; 2 fins: 8 units of overlap charge
Np4 s4 t4 vdd vdd pmos_lvt l=20n nfin=4      ; 4 fins: 16 units of overlap charge
Cw_n1 n1 vss {0.15f*wire}
Cw_out out vss {0.15f*wire}
Cw_s0 s0 vss {0.15f*wire}
Cw_s1 s1 vss {0.15f*wire}
Cw_s2 s2 vss {0.15f*wire}
Cw_s3 s3 vss {0.15f*wire}
Cw_s4 s4 vss {0.15f*wire}
.ends trim
