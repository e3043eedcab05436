* trim_b: behavioural switched-load delay, vdd domain, non-inverting.
* Ports as the transistor trim: vdd vss in out t4 t3 t2 t1 t0  (t4..t0: vdd-level code, t4 the MSB)
* delay = tdo + lsb*code to mid-swing: lsb = 1.5 ps (the plan's step), tdo = 10 ps: a tanh threshold at
*   vdd/2, then an RC whose R grows with the code (the slower edge of a larger switched load).
* refbuf_b carries the same cell at code 16 and pfd_b the same cell for ltrim. vss is the deck's ground.
* Thresholds: kt = 30 /V: each transition spans a few 1 ps time steps, so edge times fall between
*   steps and are not snapped to them.
.subckt trim_b vdd vss in out t4 t3 t2 t1 t0 tdo=10p lsb=1.5p co=10f kt=30 cin=0.3f
Bc nc vss V = (v(t4) > 0.5*v(vdd) ? 16 : 0) + (v(t3) > 0.5*v(vdd) ? 8 : 0) + (v(t2) > 0.5*v(vdd) ? 4 : 0)
+ + (v(t1) > 0.5*v(vdd) ? 2 : 0) + (v(t0) > 0.5*v(vdd) ? 1 : 0)
Bt t vss V = v(vdd)*0.5*(1 + tanh(kt*(v(in) - 0.5*v(vdd))))
Bo vss out I = co*0.6931/(tdo + lsb*v(nc))*(v(t) - v(out))
Co out vss {co}
Cin in vss {cin}
.ends trim_b
