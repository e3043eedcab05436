* ring_b: behavioural ring (three stages: AOI22 select mux, two inverters), vreg domain.
* Ports as the transistor ring: vreg vss refd seli bb4 bb3 bb2 bb1 bb0 x1 x2 x3
*   x1 = !(x3 & !seli | refd & seli) (mux; refd and seli vreg level), x2 = !x1, x3 = !x2.
*   bb4..bb0: the band code, vdd-level bits (they drive vreg buffers in the transistor ring).
* Period T = t0*(1 + span*band/31)*exp(-kv*(vreg - v0)): band 0 fastest, d ln f/dV = kv at every vreg.
*   t0 = 227 ps and span = 1.1 give 4.4 GHz at band 0 and 2.1 GHz at band 31 at vreg = 0.40 V (the
*   architecture plan's first cut: a span of 2.1x, largest step 3.5 %); kv = 2.5 /V as the plan.
* Each stage drives its node capacitance cn with a slew-limited current (a ramp, rounded near the rail);
*   the ring loads the regulator with the charge it switches, 3*cn*vreg per period, as a smooth current.
*   Stage delay td = T/kring; kring = T/td of this three-stage loop with the loop's loads on its taps
*   (x1: win and div inputs, 0.6 fF; x2: outbuf, 0.5 fF; x3: win, 0.3 fF), measured free-running at
*   band 0 and vreg = 0.40 V with 0.1 ps steps: T = 227.00 ps (227.01 ps with the loop's 1 ps steps).
* Logic thresholds sit at vreg/2 with a steepness ks = 20 relative to vreg: a threshold spans several
*   1 ps time steps on every edge (a sharper one snaps edge times to the step grid). vss is the deck's ground.
* No ideal delay line: timing comes from the slew of each node, as in the transistor ring.
.subckt ring_b vreg vss refd seli bb4 bb3 bb2 bb1 bb0 x1 x2 x3
+ t0=227p span=1.1 kv=2.5 v0=0.40 cn=50f kring=5.1751 ks=20 cin=0.3f
* logic levels (0..1) of the inputs and taps
Bh1 h1 vss V = 0.5*(1 + tanh(ks*(v(x1)/v(vreg) - 0.5)))
Bh2 h2 vss V = 0.5*(1 + tanh(ks*(v(x2)/v(vreg) - 0.5)))
Bh3 h3 vss V = 0.5*(1 + tanh(ks*(v(x3)/v(vreg) - 0.5)))
Bhr hr vss V = 0.5*(1 + tanh(ks*(v(refd)/v(vreg) - 0.5)))
Bhs hs vss V = 0.5*(1 + tanh(ks*(v(seli)/v(vreg) - 0.5)))
* band code as a number
Bband nb vss V = (v(bb4) > 0.5*v(vreg) ? 16 : 0) + (v(bb3) > 0.5*v(vreg) ? 8 : 0)
+ + (v(bb2) > 0.5*v(vreg) ? 4 : 0) + (v(bb1) > 0.5*v(vreg) ? 2 : 0) + (v(bb0) > 0.5*v(vreg) ? 1 : 0)
* stage slew conductance (A/V): cn*0.5*vreg/td over the drive's 0.1*vreg, td = T/kring
Bg ng vss V = 5*cn*kring/(t0*(1 + span*v(nb)/31)*exp(-kv*(v(vreg) - v0)))
* targets in volts: AOI22 mux, then two inverters
Bt1 t1 vss V = v(vreg)*(1 - v(h3)*(1 - v(hs)))*(1 - v(hr)*v(hs))
Bt2 t2 vss V = v(vreg)*(1 - v(h1))
Bt3 t3 vss V = v(vreg)*(1 - v(h2))
* node drivers: slew-limited current (returned to vss); the ring's average supply current
* 3*cn*vreg/T is drawn from vreg by Bload (ng/(5*cn*kring) = 1/T)
B1 vss x1 I = v(ng)*0.1*v(vreg)*tanh((v(t1) - v(x1))/(0.1*v(vreg)))
B2 vss x2 I = v(ng)*0.1*v(vreg)*tanh((v(t2) - v(x2))/(0.1*v(vreg)))
B3 vss x3 I = v(ng)*0.1*v(vreg)*tanh((v(t3) - v(x3))/(0.1*v(vreg)))
Bload vreg vss I = 0.6*v(vreg)*v(ng)/kring
R1 t1 x1 1g  ; a DC path where a driver saturates (Newton's first steps)
R2 t2 x2 1g
R3 t3 x3 1g
C1 x1 vss {cn}  ; switched charge of a ring node: stage, capbank, taps and wire
C2 x2 vss {cn}
C3 x3 vss {cn}
Crefd refd vss {cin}  ; the mux's input gates
Cseli seli vss {cin}
.ends ring_b
