* supply: the core supply's impedance, the regulator's input conductance and the detector behind it
.include "../build/deck/header.spice"
.include "../build/deck/cells.spice"
* ----------------------------------------------------------------------------------------------------------
* vdd behind rvdd and the package's lvdd, with cvdd of on-chip decoupling on vdd. Four parts, each on its
* own nets:
*   chip     detector + pump + filter and bias on vdd: the transient;
*   supply   regulator + bias (vref, the ring's load rload on vreg) behind the same network, an AC current
*            probe into its vdd: the impedance the chip's blocks see;
*   net      the network with nothing on it (its own impedance, for comparison);
*   reg      regulator + bias on an ideal vdd with AC 1 V: its input conductance -re(i(vvdd_reg)).
* The transient: refp every tper, fb tau from it (negative: fb first, dn leads), both through 200 ohm as
* the level shifter and refbuf drive them, with the lock decks' integration (trap, abstol 1e-10) and
* largest step tmax. Prints z_chip_max, z_net_max (ohm), g_reg_min (S), dn_max (V: above vdd where the
* integration rings), vdd_min, vdd_max (V, each with its time) and sim_end.
* From an operating point with the detector's flip-flops held clear (.nodeset, and .ic, which holds them
* for the transient's operating point only): else it is the reset loop's unstable mid-rail balance.
* ----------------------------------------------------------------------------------------------------------
.param rvdd=1 lvdd=1n cvdd=100p tmax=5p
.param tper=4n edge=25.3p tfirst=2n tau=-20p cycles=10 lt=16 vref=0.40 rload=890

* ---- chip: source, package, on-chip decoupling ----
Vvss vss 0 0
Vvdd vdd_s vss {vdd}
Rvdd vdd_s vdd_l {rvdd}
Lvdd vdd_l vdd {lvdd}
Cvdd vdd vss {cvdd}

* ---- chip: edges ----
* ramps of 25.3 ps, no whole number of tmax; fb falls a quarter period after it rises
Vrefs refs vss PULSE(0 {vdd} {tfirst-edge/2} {edge} {edge} {tper/2-edge} {tper})
Rref refs refp 200
Vfbs fbs vss PULSE(0 {vdd} {tfirst+tau-edge/2} {edge} {edge} {tper/4-edge} {tper})
Rfb fbs fb 200

* ---- chip: logic levels ----
Vlt4 lt4 vss {vdd*(floor(lt/16)-2*floor(lt/32))}
Vlt3 lt3 vss {vdd*(floor(lt/8)-2*floor(lt/16))}
Vlt2 lt2 vss {vdd*(floor(lt/4)-2*floor(lt/8))}
Vlt1 lt1 vss {vdd*(floor(lt/2)-2*floor(lt/4))}
Vlt0 lt0 vss {vdd*(lt-2*floor(lt/2))}
Ven en_s vss {vdd}
Ren en_s en 1k
Vzero zero vss 0

* ---- chip: the blocks ----
xbias vdd vss zero zero ibcp ibldo vpre bias
xpfd vdd vss refp fb lt4 lt3 lt2 lt1 lt0 up upb dn dnb sign wide pfd
xcp vdd vss up upb dn dnb en ibcp vcp cp
xlf vdd vss vcp vctrl zero vpre zero lf

* ---- chip: loads ----
* the regulator's bias diode on ibldo, a logic input on sign and wide, the regulator's input on vctrl
Nldo ibldo ibldo vss vss nmos_slvt l=80n nfin=8
Nlsp sl sign vdd vdd pmos_lvt l=20n nfin=1
Nlsn sl sign vss vss nmos_lvt l=20n nfin=1
Nlwp wl wide vdd vdd pmos_lvt l=20n nfin=1
Nlwn wl wide vss vss nmos_lvt l=20n nfin=1
Cvctrl vctrl vss 0.5f

* ---- supply: the regulator behind the network ----
Vvdd_sup sup_s vss {vdd}
Rvdd_sup sup_s sup_l {rvdd}
Lvdd_sup sup_l sup {lvdd}
Cvdd_sup sup vss {cvdd}
Iprobe vss sup DC 0 AC 1
Vvref vref vss {vref}
xbias_sup sup vss vss vss ibcps ibldos vpres bias
Ncp_sup ibcps ibcps vss vss nmos_lvt l=40n nfin=2   ; the pump's bias diode
xldo_sup sup vss vref vregs ibldos ldo
Rload_sup vregs vss {rload}

* ---- net: the network alone ----
Vvdd_net net_s vss {vdd}
Rvdd_net net_s net_l {rvdd}
Lvdd_net net_l net {lvdd}
Cvdd_net net vss {cvdd}
Iprobe_net vss net DC 0 AC 1

* ---- reg: the regulator on an ideal vdd ----
Vvdd_reg vddr vss DC {vdd} AC 1
xbias_reg vddr vss vss vss ibcpr ibldor vprer bias
Ncp_reg ibcpr ibcpr vss vss nmos_lvt l=40n nfin=2   ; the pump's bias diode
xldo_reg vddr vss vref vregr ibldor ldo
Rload_reg vregr vss {rload}

* ---- start ----
.nodeset v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd} v(xpfd.wsr)=0
.ic v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd} v(xpfd.wsr)=0

* ---- run ----
.options method=trap rshunt=1e12 abstol=1e-10
.ac dec 40 1meg 20g
.tran {tmax} {tfirst+cycles*tper} 0 {tmax}
.meas tran dn_max max v(dn) from={tfirst-tper/2}
.meas tran vdd_min min v(vdd) from={tfirst-tper/2}
.meas tran vdd_max max v(vdd) from={tfirst-tper/2}
.control
run
setplot ac1
let zchip = mag(v(sup))
let znet = mag(v(net))
let greg = real(-i(vvdd_reg))
meas ac z_chip_max max zchip
meas ac z_net_max max znet
meas ac g_reg_min min greg
echo "z_chip_max = $&z_chip_max"
echo "z_net_max = $&z_net_max"
echo "g_reg_min = $&g_reg_min"
setplot tran1
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
.endc
.end
