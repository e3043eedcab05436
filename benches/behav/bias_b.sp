* bias_b: behavioural bias, vdd domain.
* Ports as the transistor bias: vdd vss ibcp ibldo vpre
*   ibcp: 20 uA pushed from vdd into the pump's diode (Icp, mirrored 1:1 there);
*   ibldo: 10 uA pushed from vdd into the regulator's diode; vpre: 0.40 V (the control window's
*   centre) through rpre. Each current source loses its current within about vsat of vdd (the PMOS
*   mirror's headroom). vss is the deck's ground.
.subckt bias_b vdd vss ibcp ibldo vpre icp=20u ildo=10u vp=0.40 rpre=1k vsat=0.05
Bcp vdd ibcp I = icp*tanh(max(v(vdd) - v(ibcp), 0)/vsat)
Bld vdd ibldo I = ildo*tanh(max(v(vdd) - v(ibldo), 0)/vsat)
Bvp nvp vss V = vp
Rp nvp vpre {rpre}
.ends bias_b
