mismatch_charge_uic: the pump's net charge over one reference cycle, no operating point (mismatch bench)
.include "../build/deck/header.spice"
.include "../build/deck/cells.spice"
* The detector bench's circuit (benches/pfd.py: pfd, cp on an ideal bias current, lf preset then
* released), one reference cycle with fb at tau (s, after refp): q, the charge through the pump's ammeter
* from 1 ns before refp rises to 1 ns before the next rise (the detector bench's window), and sign 100 ps
* before refp falls (logged only).
* For a seed whose operating point fails: the supplies ramp up from zero, the nodes start as stated
* below, the preset lasts until tpre and the first edge comes at tfirst.
.param lt=16 tau=0
.param tfirst=6n tper=4n tpre=4.5n tramp=50p edge=20p rsrc=200 vpre=0.40 ibias=20u fbfall=250p fbmin=150p
.param tmax=5p tclr=0.5n
.param tstop={tfirst+tper-0.9n} qfrom={tfirst-1n} qto={tfirst+tper-1n}
* supplies, bias, controls: ramped up from zero over tramp (no operating point)
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Ib vdd ibias {ibias}
Ven en 0 pwl(0 0 {tramp} {vdd})
Vpre vpres 0 pwl(0 0 {tramp} {vpre})
Rpre vpres vpre 1k
Vpreset preset 0 pwl(0 0 {tramp} {vdd} {tpre-edge} {vdd} {tpre} 0)
Vcal cal 0 0
* lock-point trim code lt: bit K = floor(lt/2^K) mod 2
Vlt4 lt4 0 {vdd*(floor(lt/16)-2*floor(lt/32))}
Vlt3 lt3 0 {vdd*(floor(lt/8)-2*floor(lt/16))}
Vlt2 lt2 0 {vdd*(floor(lt/4)-2*floor(lt/8))}
Vlt1 lt1 0 {vdd*(floor(lt/2)-2*floor(lt/4))}
Vlt0 lt0 0 {vdd*(lt-2*floor(lt/2))}
* refp and fb: vdd-level edges (20 ps ramps) through rsrc; fb falls fbfall after refp's rise (the window
* closes) or fbmin after its own rise, whichever is later
* with no operating point a refp pulse at tclr clears the detector's flip-flops (refp's
* falling edge), which power up in no known state
Vrefs refs 0 pwl(0 0 {tclr-edge/2} 0 {tclr+edge/2} {vdd} {tclr+0.5n-edge/2} {vdd} {tclr+0.5n+edge/2} 0
+ {tfirst-edge/2} 0 {tfirst+edge/2} {vdd} {tfirst+tper/2-edge/2} {vdd} {tfirst+tper/2+edge/2} 0)
Rref refs refp {rsrc}
Vfbs fbs 0 pwl(0 0
+ {tfirst+tau-edge/2} 0 {tfirst+tau+edge/2} {vdd} {max(tfirst+fbfall,tfirst+tau+fbmin)-edge/2} {vdd} {max(tfirst+fbfall,tfirst+tau+fbmin)+edge/2} 0)
Rfb fbs fb {rsrc}
* the blocks
Xpfd vdd 0 refp fb lt4 lt3 lt2 lt1 lt0 up upb dn dnb sign wide pfd
Xcp vdd 0 up upb dn dnb en ibias vcpp cp
Vam vcpp vcp 0
Xlf vdd 0 vcp vctrl preset vpre cal lf
* loads: a logic input on sign and wide, the regulator's input on vctrl
Nlsp sl sign vdd vdd pmos_lvt l=20n nfin=1
Nlsn sl sign 0 0 nmos_lvt l=20n nfin=1
Nlwp wl wide vdd vdd pmos_lvt l=20n nfin=1
Nlwn wl wide 0 0 nmos_lvt l=20n nfin=1
Clv vctrl 0 0.5f
* time points: 1 ps from 30 ps before the earlier of refp and fb for 170 ps (the charge needs them to
* about 120 ps after the later edge: seed 0, tt, fb 4 to 9 ps late, a grid of 160 ps gave the charges of
* one of 260 ps within 1e-6 fC, one of 130 ps moved them up to 0.002 fC); each grid source drives only
* its own load
Vgrid grid 0 pwl(0p 0m 1p 1m 2p 0m 3p 1m 4p 0m 5p 1m 6p 0m 7p 1m 8p 0m 9p 1m 10p 0m 11p 1m
+ 12p 0m 13p 1m 14p 0m 15p 1m 16p 0m 17p 1m 18p 0m 19p 1m 20p 0m 21p 1m 22p 0m 23p 1m
+ 24p 0m 25p 1m 26p 0m 27p 1m 28p 0m 29p 1m 30p 0m 31p 1m 32p 0m 33p 1m 34p 0m 35p 1m
+ 36p 0m 37p 1m 38p 0m 39p 1m 40p 0m 41p 1m 42p 0m 43p 1m 44p 0m 45p 1m 46p 0m 47p 1m
+ 48p 0m 49p 1m 50p 0m 51p 1m 52p 0m 53p 1m 54p 0m 55p 1m 56p 0m 57p 1m 58p 0m 59p 1m
+ 60p 0m 61p 1m 62p 0m 63p 1m 64p 0m 65p 1m 66p 0m 67p 1m 68p 0m 69p 1m 70p 0m 71p 1m
+ 72p 0m 73p 1m 74p 0m 75p 1m 76p 0m 77p 1m 78p 0m 79p 1m 80p 0m 81p 1m 82p 0m 83p 1m
+ 84p 0m 85p 1m 86p 0m 87p 1m 88p 0m 89p 1m 90p 0m 91p 1m 92p 0m 93p 1m 94p 0m 95p 1m
+ 96p 0m 97p 1m 98p 0m 99p 1m 100p 0m 101p 1m 102p 0m 103p 1m 104p 0m 105p 1m 106p 0m 107p 1m
+ 108p 0m 109p 1m 110p 0m 111p 1m 112p 0m 113p 1m 114p 0m 115p 1m 116p 0m 117p 1m 118p 0m 119p 1m
+ 120p 0m 121p 1m 122p 0m 123p 1m 124p 0m 125p 1m 126p 0m 127p 1m 128p 0m 129p 1m 130p 0m 131p 1m
+ 132p 0m 133p 1m 134p 0m 135p 1m 136p 0m 137p 1m 138p 0m 139p 1m 140p 0m 141p 1m 142p 0m 143p 1m
+ 144p 0m 145p 1m 146p 0m 147p 1m 148p 0m 149p 1m 150p 0m 151p 1m 152p 0m 153p 1m 154p 0m 155p 1m
+ 156p 0m 157p 1m 158p 0m 159p 1m 160p 0m 161p 1m 162p 0m 163p 1m 164p 0m 165p 1m 166p 0m 167p 1m
+ 168p 0m 169p 1m 170p 0m) td={tfirst+min(0,tau)-30p}
Rgrid grid 0 1g
* time points at the other edges, as in mismatch_charge.sp: a breakpoint every 10 ps for 200 ps after the
* grid and 100-150 ps from the preset's release and refp's fall. This deck keeps tmax = 5 ps (the supplies'
* ramp and the clearing pulse have no such points)
Vgtail gtail 0 pwl(0p 0m 10p 1m 20p 0m 30p 1m 40p 0m 50p 1m 60p 0m 70p 1m 80p 0m 90p 1m 100p 0m 110p 1m
+ 120p 0m 130p 1m 140p 0m 150p 1m 160p 0m 170p 1m 180p 0m 190p 1m 200p 0m) td={tfirst+min(0,tau)-30p+170p}
Rgtail gtail 0 1g
Vgpre gpre 0 pwl(0p 0m 10p 1m 20p 0m 30p 1m 40p 0m 50p 1m 60p 0m 70p 1m 80p 0m 90p 1m 100p 0m) td={tpre-edge-10p}
Rgpre gpre 0 1g
Vgrf grf 0 pwl(0p 0m 10p 1m 20p 0m 30p 1m 40p 0m 50p 1m 60p 0m 70p 1m 80p 0m 90p 1m 100p 0m 110p 1m
+ 120p 0m 130p 1m 140p 0m 150p 1m) td={tfirst+tper/2-edge/2-10p}
Rgrf grf 0 1g
* initial values (uic): the detector's flip-flops clear, the filter and the pump's dump node at the preset
* level (the dump node only here: held for an operating point it would bias the first cycle's charge)
.ic v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd} v(xpfd.wsr)=0 v(vcp)={vpre} v(vctrl)={vpre} v(xcp.dmp)={vpre}
* abstol 1e-10 A (the default 1 pA): fewer Newton iterations a time point
.option abstol=1e-10
.meas tran sign find v(sign) at={tfirst+tper/2-100p}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam qfrom={qfrom}
.csparam qto={qto}
.control
tran 0.1p $&tstop 0 $&tmax uic
meas tran q integ i(Vam) from=$&qfrom to=$&qto
echo "q = $&q"
* the run's effort (iterations, time points, seconds), logged by the bench
rusage totiter traniter tranpoints rejected trantime
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
echo "tstop = $&tstop"
.endc
.end
