* div_b: behavioural divide-by-N, vreg domain, clocked by the ring's x1.
* Ports as the transistor div: vreg vss x1 n3 n2 n1 n0 rst arm divo
*   n3..n0 = N-1 (vdd-level bits, n3 the MSB); rst (vdd level): high holds the count at 0 and arm low.
* The count s (a number held on node s, 0..N-1) steps on each rising edge of x1: s -> (s >= n) ? 0 : s+1
*   (a master m follows the next value while x1 is low, s follows m while x1 is high; the next value is
*   rounded, so the count never drifts).
* arm: s == n sampled on x1 falling: high for one ring period around the rising edge of x1 at which s
*   wraps to 0, where win opens: once every N ring cycles.
* divo: s < N/2 sampled on x1 falling (about half duty, one rising edge every N cycles).
* Latches open on non-overlapping thresholds of x1 (above 0.6 and below 0.4 of vreg), so nothing races
*   through; an open latch follows in tq, a closed one holds (its own level fed back).
* Outputs through RCs of tdg to mid-swing. vss is the deck's ground.
* Thresholds: kt = 30 /V on inputs, ki = 10 on internal 0..1 V nodes, 3 ps latches: each transition
*   spans a few 1 ps time steps, so edge times fall between steps and are not snapped to them.
.subckt div_b vreg vss x1 n3 n2 n1 n0 rst arm divo tdg=10p tq=3p cg=1f co=10f kt=30 ki=10 cin=0.3f
* clock phases: ck1 = x1 clearly high, ck0 = x1 clearly low; each is exactly 0 on the other side of vreg/2
* (the count's master and slave are never open together, not even in the DC operating point)
Bk1 ck1 vss V = v(x1) > 0.5*v(vreg) ? 0.5*(1 + tanh(125*(v(x1) - 0.6*v(vreg)))) : 0
Bk0 ck0 vss V = v(x1) < 0.5*v(vreg) ? 0.5*(1 - tanh(125*(v(x1) - 0.4*v(vreg)))) : 0
* modulus n (plus 100 while rst is high)
Bmod nn vss V = (v(n0) > 0.5*v(vreg) ? 1 : 0) + (v(n1) > 0.5*v(vreg) ? 2 : 0)
+ + (v(n2) > 0.5*v(vreg) ? 4 : 0) + (v(n3) > 0.5*v(vreg) ? 8 : 0) + (v(rst) > 0.5*v(vreg) ? 100 : 0)
* count: master m (open while x1 low) follows the next count, s (open while x1 high) follows m;
* rst forces both to 0
Bnx nx vss V = (v(nn) > 50) || (floor(v(s) + 0.5) >= v(nn) - 0.5) ? 0 : floor(v(s) + 0.5) + 1
Bm vss m I = cg/tq*(v(ck0)*(v(nx) - v(m)) - (v(nn) > 50 ? v(m) : 0))
Bs vss s I = cg/tq*(v(ck1)*(v(m) - v(s)) - (v(nn) > 50 ? v(s) : 0))
Cm m vss {cg}
Cs s vss {cg}
Rm m vss 1t  ; DC path for the count nodes
Rs s vss 1t
* arm and divo flip-flops: master open while x1 high, slave open while x1 low (x1 falling)
Bda da vss V = (v(nn) < 50) && (abs(floor(v(s) + 0.5) - v(nn)) < 0.5) ? 1 : 0
Bdo dd vss V = 2*floor(v(s) + 0.5) < v(nn) + 0.5 ? 1 : 0
Bhma hma vss V = 0.5*(1 + tanh(ki*(v(ma) - 0.5)))
Bhsa hsa vss V = 0.5*(1 + tanh(ki*(v(sa) - 0.5)))
Bhmo hmo vss V = 0.5*(1 + tanh(ki*(v(mo) - 0.5)))
Bhso hso vss V = 0.5*(1 + tanh(ki*(v(so) - 0.5)))
Btma tma vss V = v(ck1)*v(da) + (1 - v(ck1))*v(hma)
Btsa tsa vss V = (v(nn) > 50 ? 0 : 1)*(v(ck0)*v(hma) + (1 - v(ck0))*v(hsa))
Btmo tmo vss V = v(ck1)*v(dd) + (1 - v(ck1))*v(hmo)
Btso tso vss V = v(ck0)*v(hmo) + (1 - v(ck0))*v(hso)
Rma tma ma {tq/cg}
Rsa tsa sa {tq/cg}
Rmo tmo mo {tq/cg}
Rso tso so {tq/cg}
Cma ma vss {cg}
Csa sa vss {cg}
Cmo mo vss {cg}
Cso so vss {cg}
* outputs
Bo1 o1 vss V = v(vreg)*v(hsa)
Bo2 o2 vss V = v(vreg)*v(hso)
Ro1 o1 arm {tdg/0.6931/co}
Ro2 o2 divo {tdg/0.6931/co}
Co1 arm vss {co}
Co2 divo vss {co}
Cx1 x1 vss {cin}  ; clock load on the ring tap
.ends div_b
