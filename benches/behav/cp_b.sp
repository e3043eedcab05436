* cp_b: behavioural charge pump, vdd domain.
* Ports as the transistor cp: vdd vss up upb dn dnb en ibias vcp
*   up, dn (vdd level, from pfd; upb and dnb are loads only here), en (vdd-level logic bit),
*   ibias: bias current in from bias's PMOS mirror, sunk by a diode-connected device (square law:
*   ib = kd*(v - vtd)^2, 20 uA at 0.35 V); vcp: pump output to the loop filter.
* I(vcp) = Icp*(up - dn)*en with Icp = ib (mirror 1:1, so Icp = 20 uA at the nominal bias), each
*   source losing its current within about vsat of its rail (the pump's headroom, 0.12 V in the plan).
*   Up and dn currents are equal: the mismatch offset belongs to the transistor pump and is not modelled.
*   The switches turn on over about 0.2 V of up and dn (kt = 10 /V, several 1 ps steps): a sharper switch
*   put the pump's charge on the time-step grid and gave the loop a dead zone of +-0.5 ps.
* vss is the deck's ground.
.subckt cp_b vdd vss up upb dn dnb en ibias vcp kd=889u vtd=0.20 vsat=0.04 kt=10 cin=0.3f
* diode-connected bias device, and the same current as a number for the mirror
Bib ibias vss I = kd*max(v(ibias) - vtd, 0)**2
Rib ibias vss 10meg  ; a DC path below the diode's threshold (0.2 % of 20 uA)
Bic ic vss V = kd*max(v(ibias) - vtd, 0)**2*0.5*(1 + tanh(kt*(v(en) - 0.5*v(vdd))))
* pump
Bup vss vcp I = v(ic)*0.5*(1 + tanh(kt*(v(up) - 0.5*v(vdd))))*tanh(max(v(vdd) - v(vcp), 0)/vsat)
Bdn vcp vss I = v(ic)*0.5*(1 + tanh(kt*(v(dn) - 0.5*v(vdd))))*tanh(max(v(vcp), 0)/vsat)
Cup up vss {cin}  ; switch gates
Cupb upb vss {cin}
Cdn dn vss {cin}
Cdnb dnb vss {cin}
Cen en vss {cin}
.ends cp_b
