* bias_b: behavioural bias, vdd domain.
* Ports as the transistor bias: vdd vss top bot ibcp ibldo vpre
*   top: vdd-level input (the logic's vc_top): high moves vpre from vp to vtop (the top of the window);
*   bot: vdd-level input (the logic's vc_bot): high moves vpre to vbot (the bottom of the window);
*   ibcp: 20 uA pushed from vdd into the pump's diode (Icp, mirrored 1:1 there);
*   ibldo: 10 uA pushed from vdd into the regulator's diode; vpre: vp (0.41 V at tt, the transistor
*   block's value) or vtop through rpre. Each current source loses its current within about vsat of vdd
*   (the PMOS mirror's headroom). vss is the deck's ground.
.subckt bias_b vdd vss top bot ibcp ibldo vpre icp=20u ildo=10u vp=0.41 vtop=0.465 vbot=0.331 rpre=1.4k
+ vsat=0.05 kt=30
Bcp vdd ibcp I = icp*tanh(max(v(vdd) - v(ibcp), 0)/vsat)
Bld vdd ibldo I = ildo*tanh(max(v(vdd) - v(ibldo), 0)/vsat)
Bvp nvp vss V = vp + (vtop - vp)*0.5*(1 + tanh(kt*(v(top) - 0.5*v(vdd))))
+ + (vbot - vp)*0.5*(1 + tanh(kt*(v(bot) - 0.5*v(vdd))))
Rp nvp vpre {rpre}
.ends bias_b
