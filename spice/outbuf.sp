* outbuf: output clock buffer, four tapered inverters (non-inverting), ckout into 20 fF.
* Ports: vdd (core supply), vss, in (vreg level, 0.30-0.50 V swing, the ring's x2), out (vdd level).
* The first stage restores the vreg-level input to vdd on vdd alone: a strong SLVT pull-down against
* a weak RVT pull-up, whose Vsg is only vdd - vreg while in is high; it loads x2 with a few fins.
* Sized for sharp edges into 20 fF at 4 GHz, out_duty_pct and outbuf_cin_ff; benches/xbuf.py.
.subckt outbuf vdd vss in out
Np1 a in vdd vdd pmos_rvt l=20n nfin=1     ; RVT, one fin: near off at in = vreg (crowbar ~ uA), full on at in = 0
Nn1 a in vss vss nmos_slvt l=20n nfin=4    ; SLVT, 4 fins: a < 25 mV at vreg 0.30 V; duty within 1 % of 50 at 0.40 V
Np2 b a vdd vdd pmos_lvt l=20n nfin=2      ; fan-out ~3 a stage from here on
Nn2 b a vss vss nmos_lvt l=20n nfin=2
Np3 c b vdd vdd pmos_lvt l=20n nfin=6
Nn3 c b vss vss nmos_lvt l=20n nfin=6
Np4 out c vdd vdd pmos_lvt l=20n nfin=20   ; 20 fins: 20-80 % edges of ~16 ps into 20 fF (14 fins gave 22 ps)
Nn4 out c vss vss nmos_lvt l=20n nfin=18   ; 18 fins: NMOS ~10 % stronger a fin; fall ~14 ps
Cw_a a vss {0.15f*wire}
Cw_b b vss {0.15f*wire}
Cw_c c vss {0.15f*wire}
Cw_out out vss {0.15f*wire}
.ends outbuf
