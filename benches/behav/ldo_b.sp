* ldo_b: behavioural regulator for the ring, vdd -> vreg.
* Ports as the transistor ldo: vdd vss vref vreg ibias
*   vref = vctrl; vreg: the ring's supply; ibias: tail bias current in from bias, sunk by a
*   diode-connected device (ib = kd*(v - vtd)^2, 10 uA at 0.33 V).
* Pass current I = gm*(ib/10 uA)*(vref - vreg) + gds*(vdd - vdd low-passed), clamped to 0..imax
*   (a PMOS pass device only sources), into the decap cdec: closed-loop bandwidth
*   gm/(2 pi cdec) = 100 MHz at nominal bias (>= 40 MHz in the plan); DC error = I_ring/gm
*   (about 2 mV at 4 GHz, inside the loop). gds = 2.8 mS gives a supply rejection of 36 dB at
*   100 MHz (the plan's PSRR budget); the supply term has no DC part (its low-pass is 1 us).
* vss is the deck's ground.
.subckt ldo_b vdd vss vref vreg ibias gm=0.126 gds=2.8m imax=5m cdec=200p kd=592u vtd=0.20 cin=0.3f
Bib ibias vss I = kd*max(v(ibias) - vtd, 0)**2
Rib ibias vss 10meg  ; a DC path below the diode's threshold (0.2 % of 10 uA)
Rvl vdd vl 1meg
Cvl vl vss 1p  ; 1 us low-pass of vdd: the supply term carries ripple only
Bp vdd vreg I = min(max(gm*kd*max(v(ibias) - vtd, 0)**2/10u*(v(vref) - v(vreg))
+ + gds*(v(vdd) - v(vl)), 0), imax)
Cdec vreg vss {cdec*cscale}  ; regulator decap
Rdc vreg vss 1meg  ; a DC path while the pass current is clipped (0.4 uA)
Cin vref vss {cin}  ; error-amplifier input gate
.ends ldo_b
