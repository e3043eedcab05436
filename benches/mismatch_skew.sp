mismatch_skew: the replica comparison's two paths, refbuf to refd and refp, and the fb path (mismatch bench)
.include "../build/deck/header.spice"
.include "../build/deck/cells.spice"
* Injected path: ref -> refbuf -> refi -> pulse -> refd, refd loaded as the ring loads it (the gates of its
* mux's refd pair, its band bank at band 16); refp is refbuf's tap of refd (the fb path's copy, a hold and a
* trim at code 16). fb path: x3 (a vreg-level edge standing in for the ring's) -> win (window opened by x1
* with arm and inj_en high, as in an injecting cycle) -> fb -> lvl -> hold -> the injection trim (code cK)
* -> fbv, the detector's fb input.
* One reference edge a cycle (tper), nedge of them (2 to 4), the first a warm-up; the trim code changes tsw
* before each edge.
* Printed for each edge K after the first: sK = t(refd) - t(refp) (the tap's delay, negative) and
* dK = t(fbv) - t(x3), the fb path's delay with the trim later in that cycle, each at its half swing.
* No operating point: the supplies ramp up from zero over tramp (uic); the warm-up edge 0.45 ns later (seed
* 0, tt: s at 1.5 ns as at 0.5 ns to 0.001 ps).
.param c1=16 c2=15 c3=16 c4=17 vreg=0.40 nedge=4
.param tfirst=0.5n tper=1n tramp=50p tsw=0.25n edge=20p xedge=40p rsrc=200 cseli=20f tmax=5p
* supplies
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vreg vreg 0 pwl(0 0 {tramp} {vreg})
Varm arm 0 pwl(0 0 {tramp} {vreg})
Vinj inj_en 0 pwl(0 0 {tramp} {vdd})
* the reference: vdd-level edges through rsrc, 50 % duty
Vrefs refs 0 pwl(0 0
+ {tfirst+0*tper-edge/2} 0 {tfirst+0*tper+edge/2} {vdd} {tfirst+0*tper+tper/2-edge/2} {vdd} {tfirst+0*tper+tper/2+edge/2} 0
+ {tfirst+1*tper-edge/2} 0 {tfirst+1*tper+edge/2} {vdd} {tfirst+1*tper+tper/2-edge/2} {vdd} {tfirst+1*tper+tper/2+edge/2} 0
+ {tfirst+2*tper-edge/2} 0 {tfirst+2*tper+edge/2} {vdd} {tfirst+2*tper+tper/2-edge/2} {vdd} {tfirst+2*tper+tper/2+edge/2} 0
+ {tfirst+3*tper-edge/2} 0 {tfirst+3*tper+edge/2} {vdd} {tfirst+3*tper+tper/2-edge/2} {vdd} {tfirst+3*tper+tper/2+edge/2} 0)
Rref refs ref {rsrc}
* trim code bits, tK = floor(c/2^K) mod 2, switched tsw before each edge (25 ps ramps)
Vt4 t4 0 pwl(0 {vdd*(floor(c1/16)-2*floor(c1/32))}
+ {tfirst+1*tper-tsw} {vdd*(floor(c1/16)-2*floor(c1/32))} {tfirst+1*tper-tsw+25p} {vdd*(floor(c2/16)-2*floor(c2/32))}
+ {tfirst+2*tper-tsw} {vdd*(floor(c2/16)-2*floor(c2/32))} {tfirst+2*tper-tsw+25p} {vdd*(floor(c3/16)-2*floor(c3/32))}
+ {tfirst+3*tper-tsw} {vdd*(floor(c3/16)-2*floor(c3/32))} {tfirst+3*tper-tsw+25p} {vdd*(floor(c4/16)-2*floor(c4/32))})
Vt3 t3 0 pwl(0 {vdd*(floor(c1/8)-2*floor(c1/16))}
+ {tfirst+1*tper-tsw} {vdd*(floor(c1/8)-2*floor(c1/16))} {tfirst+1*tper-tsw+25p} {vdd*(floor(c2/8)-2*floor(c2/16))}
+ {tfirst+2*tper-tsw} {vdd*(floor(c2/8)-2*floor(c2/16))} {tfirst+2*tper-tsw+25p} {vdd*(floor(c3/8)-2*floor(c3/16))}
+ {tfirst+3*tper-tsw} {vdd*(floor(c3/8)-2*floor(c3/16))} {tfirst+3*tper-tsw+25p} {vdd*(floor(c4/8)-2*floor(c4/16))})
Vt2 t2 0 pwl(0 {vdd*(floor(c1/4)-2*floor(c1/8))}
+ {tfirst+1*tper-tsw} {vdd*(floor(c1/4)-2*floor(c1/8))} {tfirst+1*tper-tsw+25p} {vdd*(floor(c2/4)-2*floor(c2/8))}
+ {tfirst+2*tper-tsw} {vdd*(floor(c2/4)-2*floor(c2/8))} {tfirst+2*tper-tsw+25p} {vdd*(floor(c3/4)-2*floor(c3/8))}
+ {tfirst+3*tper-tsw} {vdd*(floor(c3/4)-2*floor(c3/8))} {tfirst+3*tper-tsw+25p} {vdd*(floor(c4/4)-2*floor(c4/8))})
Vt1 t1 0 pwl(0 {vdd*(floor(c1/2)-2*floor(c1/4))}
+ {tfirst+1*tper-tsw} {vdd*(floor(c1/2)-2*floor(c1/4))} {tfirst+1*tper-tsw+25p} {vdd*(floor(c2/2)-2*floor(c2/4))}
+ {tfirst+2*tper-tsw} {vdd*(floor(c2/2)-2*floor(c2/4))} {tfirst+2*tper-tsw+25p} {vdd*(floor(c3/2)-2*floor(c3/4))}
+ {tfirst+3*tper-tsw} {vdd*(floor(c3/2)-2*floor(c3/4))} {tfirst+3*tper-tsw+25p} {vdd*(floor(c4/2)-2*floor(c4/4))})
Vt0 t0 0 pwl(0 {vdd*(floor(c1/1)-2*floor(c1/2))}
+ {tfirst+1*tper-tsw} {vdd*(floor(c1/1)-2*floor(c1/2))} {tfirst+1*tper-tsw+25p} {vdd*(floor(c2/1)-2*floor(c2/2))}
+ {tfirst+2*tper-tsw} {vdd*(floor(c2/1)-2*floor(c2/2))} {tfirst+2*tper-tsw+25p} {vdd*(floor(c3/1)-2*floor(c3/2))}
+ {tfirst+3*tper-tsw} {vdd*(floor(c3/1)-2*floor(c3/2))} {tfirst+3*tper-tsw+25p} {vdd*(floor(c4/1)-2*floor(c4/2))})
Vlt lt 0 0
* x1 and x3, vreg-level edges through rsrc in each cycle: x1 rises with x3 low (the window opens), x3
* rises 100 ps later (fb's timed edge), x1 falls (the window closes once fb is high), then x3 falls
Vx1s x1s 0 pwl(0 0
+ {tfirst+0*tper+0.3n-xedge/2} 0 {tfirst+0*tper+0.3n+xedge/2} {vreg} {tfirst+0*tper+0.55n-xedge/2} {vreg} {tfirst+0*tper+0.55n+xedge/2} 0
+ {tfirst+1*tper+0.3n-xedge/2} 0 {tfirst+1*tper+0.3n+xedge/2} {vreg} {tfirst+1*tper+0.55n-xedge/2} {vreg} {tfirst+1*tper+0.55n+xedge/2} 0
+ {tfirst+2*tper+0.3n-xedge/2} 0 {tfirst+2*tper+0.3n+xedge/2} {vreg} {tfirst+2*tper+0.55n-xedge/2} {vreg} {tfirst+2*tper+0.55n+xedge/2} 0
+ {tfirst+3*tper+0.3n-xedge/2} 0 {tfirst+3*tper+0.3n+xedge/2} {vreg} {tfirst+3*tper+0.55n-xedge/2} {vreg} {tfirst+3*tper+0.55n+xedge/2} 0)
Rx1 x1s x1 {rsrc}
Vx3s x3s 0 pwl(0 0
+ {tfirst+0*tper+0.4n-xedge/2} 0 {tfirst+0*tper+0.4n+xedge/2} {vreg} {tfirst+0*tper+0.7n-xedge/2} {vreg} {tfirst+0*tper+0.7n+xedge/2} 0
+ {tfirst+1*tper+0.4n-xedge/2} 0 {tfirst+1*tper+0.4n+xedge/2} {vreg} {tfirst+1*tper+0.7n-xedge/2} {vreg} {tfirst+1*tper+0.7n+xedge/2} 0
+ {tfirst+2*tper+0.4n-xedge/2} 0 {tfirst+2*tper+0.4n+xedge/2} {vreg} {tfirst+2*tper+0.7n-xedge/2} {vreg} {tfirst+2*tper+0.7n+xedge/2} 0
+ {tfirst+3*tper+0.4n-xedge/2} 0 {tfirst+3*tper+0.4n+xedge/2} {vreg} {tfirst+3*tper+0.7n-xedge/2} {vreg} {tfirst+3*tper+0.7n+xedge/2} 0)
Rx3 x3s x3 {rsrc}
* the blocks: refbuf, pulse into refd's loads; win, lvl, hold and the injection trim on the fb path; the detector
Xrefbuf vdd vreg 0 ref refd refp refi refbuf
Xpulse vdd vreg 0 refi refd pulse
Xcbd refd 0 vreg 0 0 0 0 capbank             ; the ring's bank on refd at band 16 (its gate g4 on)
Nmd1 0 refd 0 0 nmos_slvt l=40n nfin=128      ; the ring's mux refd NMOS gate (Nmn3)
Nmd2 vreg refd vreg vreg pmos_slvt l=40n nfin=192 ; the ring's mux refd PMOS gate (Nmp3)
Xwin vreg 0 arm x1 x3 inj_en win seli fb win
Cseli seli 0 {cseli}                          ; the ring's seli input
Xlv vdd vreg 0 fb fbl lvl
Xho vdd 0 fbl ref fbh hold
Xtrim vdd 0 fbh fbv t4 t3 t2 t1 t0 trim
Xpfd vdd 0 refp fbv lt lt lt lt lt up upb dn dnb sign wide pfd
Cup up 0 0.5f
Cupb upb 0 0.5f
Cdn dn 0 0.5f
Cdnb dnb 0 0.5f
Csign sign 0 0.5f
Cwide wide 0 0.5f
.param half={vdd/2} halfr={vreg/2}
.param ta1={tfirst+0*tper-100p} tb1={tfirst+0*tper+0.3n}
.param ta2={tfirst+1*tper-100p} tb2={tfirst+1*tper+0.3n}
.param ta3={tfirst+2*tper-100p} tb3={tfirst+2*tper+0.3n}
.param ta4={tfirst+3*tper-100p} tb4={tfirst+3*tper+0.3n}
.param tstop={tfirst+(nedge-1)*tper+0.6*tper}
.csparam tstop={tstop}
.csparam nedge={nedge}
.csparam tmax={tmax}
.csparam half={half}
.csparam halfr={halfr}
.csparam ta1={ta1}
.csparam tb1={tb1}
.csparam ta2={ta2}
.csparam tb2={tb2}
.csparam ta3={ta3}
.csparam tb3={tb3}
.csparam ta4={ta4}
.csparam tb4={tb4}
.control
tran 0.1p $&tstop 0 $&tmax uic
meas tran rp1 when v(refp)=$&half rise=1 td=$&ta1
meas tran rd1 when v(refd)=$&halfr rise=1 td=$&ta1
meas tran x31 when v(x3)=$&halfr rise=1 td=$&tb1
meas tran fv1 when v(fbv)=$&half rise=1 td=$&tb1
meas tran rp2 when v(refp)=$&half rise=1 td=$&ta2
meas tran rd2 when v(refd)=$&halfr rise=1 td=$&ta2
meas tran x32 when v(x3)=$&halfr rise=1 td=$&tb2
meas tran fv2 when v(fbv)=$&half rise=1 td=$&tb2
let s2 = rd2 - rp2
let d2 = fv2 - x32
echo "s2 = $&s2"
echo "d2 = $&d2"
if nedge > 2
  meas tran rp3 when v(refp)=$&half rise=1 td=$&ta3
  meas tran rd3 when v(refd)=$&halfr rise=1 td=$&ta3
  meas tran x33 when v(x3)=$&halfr rise=1 td=$&tb3
  meas tran fv3 when v(fbv)=$&half rise=1 td=$&tb3
  let s3 = rd3 - rp3
  let d3 = fv3 - x33
  echo "s3 = $&s3"
  echo "d3 = $&d3"
end
if nedge > 3
  meas tran rp4 when v(refp)=$&half rise=1 td=$&ta4
  meas tran rd4 when v(refd)=$&halfr rise=1 td=$&ta4
  meas tran x34 when v(x3)=$&halfr rise=1 td=$&tb4
  meas tran fv4 when v(fbv)=$&half rise=1 td=$&tb4
  let s4 = rd4 - rp4
  let d4 = fv4 - x34
  echo "s4 = $&s4"
  echo "d4 = $&d4"
end
* the run's effort (iterations, time points, seconds), logged by the bench
rusage totiter traniter tranpoints rejected trantime
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
echo "tstop = $&tstop"
.endc
.end
