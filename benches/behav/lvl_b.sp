* lvl_b: behavioural level up-shifter, one bit, vreg -> vdd, non-inverting.
* Ports as the transistor lvl: vdd vreg vss in out  (in: vreg level; out: vdd level)
* out follows in (tanh threshold at vreg/2) through an RC of td = 15 ps to mid-swing (a two-stage
* shifter); refbuf_b's fb-path replica uses the same 15 ps. vss is the deck's ground.
* Thresholds: kt = 30 /V: each transition spans a few 1 ps time steps, so edge times fall between
*   steps and are not snapped to them.
.subckt lvl_b vdd vreg vss in out td=15p co=10f kt=30 cin=0.3f
Bt t vss V = v(vdd)*0.5*(1 + tanh(kt*(v(in) - 0.5*v(vreg))))
Ro t out {td/0.6931/co}
Co out vss {co}
Cin in vss {cin}  ; input gate
.ends lvl_b
