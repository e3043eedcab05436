mismatch_sign: the sign flop's reading at one offset of fb after a cycle that read 1 (mismatch bench)
.include "../build/deck/header.spice"
.include "../build/deck/cells.spice"
* The detector bench's circuit (benches/pfd.py: pfd, cp on an ideal bias current, lf preset then
* released), two reference cycles: fb at tauw (s, after refp) in the first, whose sign (signw) must read 1,
* then at tau in the second; sign is read tread after the second refp edge: the decision after a 1
* (the first cycle 20 ps early by default). uic = 1: no operating point (a seed whose operating point fails):
* the supplies ramp up from zero and the nodes start as stated below (the bench then runs it at tmax = 5 ps).
.param lt=16 tau=0 tauw=-20p uic=0
.param tfirst=3n tper=4n tpre=1.5n tramp=50p edge=20p rsrc=200 vpre=0.40 ibias=20u fbfall=250p fbmin=150p
.param tread=0.5n tmax=50p tclr=1.5n
.param tstop={tfirst+tper+tread+20p}
* supplies, bias, controls: flat for the operating point; with uic = 1 they ramp up from zero over tramp
Vdd vdd 0 pwl(0 {vdd*(1-uic)} {tramp} {vdd})
Ib vdd ibias {ibias}
Ven en 0 pwl(0 {vdd*(1-uic)} {tramp} {vdd})
Vpre vpres 0 pwl(0 {vpre*(1-uic)} {tramp} {vpre})
Rpre vpres vpre 1k
Vpreset preset 0 pwl(0 {vdd*(1-uic)} {tramp} {vdd} {tpre-edge} {vdd} {tpre} 0)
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
Vrefs refs 0 pwl(0 0 {tclr-edge/2} 0 {tclr+edge/2} {vdd*uic} {tclr+0.5n-edge/2} {vdd*uic} {tclr+0.5n+edge/2} 0
+ {tfirst-edge/2} 0 {tfirst+edge/2} {vdd} {tfirst+tper/2-edge/2} {vdd} {tfirst+tper/2+edge/2} 0
+ {tfirst+tper-edge/2} 0 {tfirst+tper+edge/2} {vdd} {tfirst+tper+tper/2-edge/2} {vdd} {tfirst+tper+tper/2+edge/2} 0)
Rref refs refp {rsrc}
Vfbs fbs 0 pwl(0 0
+ {tfirst+tauw-edge/2} 0 {tfirst+tauw+edge/2} {vdd} {max(tfirst+fbfall,tfirst+tauw+fbmin)-edge/2} {vdd} {max(tfirst+fbfall,tfirst+tauw+fbmin)+edge/2} 0
+ {tfirst+tper+tau-edge/2} 0 {tfirst+tper+tau+edge/2} {vdd} {max(tfirst+tper+fbfall,tfirst+tper+tau+fbmin)-edge/2} {vdd} {max(tfirst+tper+fbfall,tfirst+tper+tau+fbmin)+edge/2} 0)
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
* time points: 1 ps from 12 ps before the earlier of refp and fb in the second cycle (2 ps before its
* ramp) for 82 ps (the judged edges and the sign flop's decision: seeds 4 and 16, tt, the decision point
* within 0.008 ps of a grid from 30 ps before for 130 ps); each grid source drives only its own load
Vgrid grid 0 pwl(0p 0m 1p 1m 2p 0m 3p 1m 4p 0m 5p 1m 6p 0m 7p 1m 8p 0m 9p 1m 10p 0m 11p 1m
+ 12p 0m 13p 1m 14p 0m 15p 1m 16p 0m 17p 1m 18p 0m 19p 1m 20p 0m 21p 1m 22p 0m 23p 1m
+ 24p 0m 25p 1m 26p 0m 27p 1m 28p 0m 29p 1m 30p 0m 31p 1m 32p 0m 33p 1m 34p 0m 35p 1m
+ 36p 0m 37p 1m 38p 0m 39p 1m 40p 0m 41p 1m 42p 0m 43p 1m 44p 0m 45p 1m 46p 0m 47p 1m
+ 48p 0m 49p 1m 50p 0m 51p 1m 52p 0m 53p 1m 54p 0m 55p 1m 56p 0m 57p 1m 58p 0m 59p 1m
+ 60p 0m 61p 1m 62p 0m 63p 1m 64p 0m 65p 1m 66p 0m 67p 1m 68p 0m 69p 1m 70p 0m 71p 1m
+ 72p 0m 73p 1m 74p 0m 75p 1m 76p 0m 77p 1m 78p 0m 79p 1m 80p 0m 81p 1m 82p 0m) td={tfirst+tper+min(0,tau)-12p}
Rgrid grid 0 1g
* time points at the other edges: a breakpoint every 10 ps (steps of 1-4 ps) for 100 ps from the preset's
* release, 420 ps from the first cycle's edges (fb falls in it; at ss the detector's response outlasted
* 150 ps) and 250 ps after the judged grid (fb falls in it),
* every 5 ps at the first cycle's refp fall (its state sets the judged cycle's decision: at 10 ps there
* seed 0's decision point moved 0.025 ps from a run at 1 ps steps throughout, at 5 ps 0.003 ps); tmax
* (50 ps) between them, where nothing switches. Without them a 10-50 ps step steps over the detector's
* response to an edge and the run stops ('timestep too small' at ibias)
Vgpre gpre 0 pwl(0p 0m 10p 1m 20p 0m 30p 1m 40p 0m 50p 1m 60p 0m 70p 1m 80p 0m 90p 1m 100p 0m) td={tpre-edge-10p}
Rgpre gpre 0 1g
Vgw1 gw1 0 pwl(0p 0m 10p 1m 20p 0m 30p 1m 40p 0m 50p 1m 60p 0m 70p 1m 80p 0m 90p 1m 100p 0m 110p 1m
+ 120p 0m 130p 1m 140p 0m 150p 1m 160p 0m 170p 1m 180p 0m 190p 1m 200p 0m 210p 1m 220p 0m 230p 1m
+ 240p 0m 250p 1m 260p 0m 270p 1m 280p 0m 290p 1m 300p 0m 310p 1m 320p 0m 330p 1m 340p 0m 350p 1m
+ 360p 0m 370p 1m 380p 0m 390p 1m 400p 0m 410p 1m 420p 0m) td={tfirst+min(0,tauw)-30p}
Rgw1 gw1 0 1g
Vgw2 gw2 0 pwl(0p 0m 5p 1m 10p 0m 15p 1m 20p 0m 25p 1m 30p 0m 35p 1m 40p 0m 45p 1m 50p 0m 55p 1m
+ 60p 0m 65p 1m 70p 0m 75p 1m 80p 0m 85p 1m 90p 0m 95p 1m 100p 0m 105p 1m 110p 0m 115p 1m
+ 120p 0m 125p 1m 130p 0m 135p 1m 140p 0m 145p 1m 150p 0m) td={tfirst+tper/2-edge/2-10p}
Rgw2 gw2 0 1g
Vgw3 gw3 0 pwl(0p 0m 10p 1m 20p 0m 30p 1m 40p 0m 50p 1m 60p 0m 70p 1m 80p 0m 90p 1m 100p 0m 110p 1m
+ 120p 0m 130p 1m 140p 0m 150p 1m 160p 0m 170p 1m 180p 0m 190p 1m 200p 0m 210p 1m 220p 0m 230p 1m
+ 240p 0m 250p 1m) td={tfirst+tper+min(0,tau)-12p+82p}
Rgw3 gw3 0 1g
* the detector's flip-flops start clear: held so for the operating point, which is otherwise the reset
* loop's unstable mid-rail balance (initial values with uic); the filter at the preset level
.ic v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd} v(xpfd.wsr)=0 v(vcp)={vpre} v(vctrl)={vpre}
* abstol 1e-10 A (the default 1 pA): fewer Newton iterations a time point
.option abstol=1e-10
.meas tran signw find v(sign) at={tfirst+tread}
.meas tran sign find v(sign) at={tfirst+tper+tread}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam uic={uic}
.control
if uic > 0
  tran 0.1p $&tstop 0 $&tmax uic
else
  tran 0.1p $&tstop 0 $&tmax
end
* the run's effort (iterations, time points, seconds), logged by the bench
rusage totiter traniter tranpoints rejected trantime
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
echo "tstop = $&tstop"
.endc
.end
