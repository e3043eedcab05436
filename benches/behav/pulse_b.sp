* pulse_b: behavioural reference pulse, vdd -> vreg.
* Ports as the transistor pulse: vdd vreg vss in out  (in: trimmed reference, vdd level; out: refd, vreg)
* out rises td after each rising edge of in and falls tpw later: refd = in AND NOT(in delayed by tpw).
* tpw = 250 ps (>= T/2 at 2.5 GHz, the plan); td = 10 ps; the delayed copy falls in tpf so that a short
*   reference low time still re-arms it. refbuf_b's replica uses the same td.
* Form: tanh thresholds, RCs (ln2*R*C to mid-swing). vss is the deck's ground.
* Thresholds: kt = 30 /V: each transition spans a few 1 ps time steps, so edge times fall between
*   steps and are not snapped to them.
.subckt pulse_b vdd vreg vss in out td=10p tpw=250p tpf=20p cg=1f co=10f kt=30 cin=0.3f
Bh h vss V = 0.5*(1 + tanh(kt*(v(in) - 0.5*v(vdd))))
* delayed copy of in (0..1 V): rises in tpw, falls in tpf
Bd vss nd I = cg*0.6931*(v(h) - v(nd))/(v(h) > v(nd) ? tpw : tpf)
Cd nd vss {cg}
* the pulse, on vreg
Bt t vss V = v(vreg)*v(h)*0.5*(1 - tanh(50*(v(nd) - 0.5)))
Ro t out {td/0.6931/co}
Co out vss {co}
Cin in vss {cin}
.ends pulse_b
