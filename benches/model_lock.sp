* model_lock: the ring in the lock state, injecting at its band's lock point: four cycles at set waits, one skip
.include "../build/deck/header.spice"
.include "../build/deck/cells.spice"
* ----------------------------------------------------------------------------------------------------------
* The reference path, the ring and the fb path as the IP connects them (architecture plan, Signal flow):
*   ref -> refbuf -> refi -> pulse -> refd -> ring's mux (band `band`) <- seli <- win;  refbuf -> refp
*   ring x1 -> div (N = ndiv) and win; x3 -> win -> fb -> lvl -> hold -> trim (the code) -> fbv
*   refp, fbv -> the detector (ltrim 16); x2 -> outbuf into 20 fF; divo -> lvl
* vreg is a stiff source at `vreg`, the band's lock state (the script takes from the ring decks the vreg
* where the band runs N f_ref, N the one the band search keeps it at), so that the ring runs as in lock.
* Supplies ramp up from zero (no operating point: the ring's is its metastable mid-rail point), the divider
* is held in reset until trel and inj_en rises there (no window is open then).
* Reference: 25.3 ps ramps straight from the source, rising at r0 ... r5, falling 2 ns after each rise.
* r0 comes while the first window waits (the capture); the script places each later edge from the one
* before so that the injected x1 edge of cycle k lands a set time after the ring's natural edge (the wait,
* read back from the waveforms). inj_en is low from ref's fall in cycle 4 to ref's fall in cycle 5: cycle
* 5 is a skip cycle, the ring's own edge with the window open and seli low (the logic's skip test).
* The trim code is 16, but 0 from ref's fall at tz0 to the one at tz1 and 31 from to0 to to1 (by default
* never). The detector's up, dn and their complements carry 0.5 fF (the pump's inputs), sign and wide a
* logic input's 1 fF.
* Written (wrdata, lock.txt): x1 x3 refd seli win fb (vreg level), refp fbv (vdd level, at the detector).
* The defaults below: band 16 at tt (N = 11: vreg 0.3916 V), the edges for waits of 44, 14, 0 and
* -14 ps; `ngspice -b model_lock.sp` from benches/ runs them (`make spiceinit` first).
* Integration: trap, abstol 1e-10 (the whole-loop deck's setting); largest step tmax.
* ----------------------------------------------------------------------------------------------------------
.param band=16 ndiv=11 vreg=0.3916 trel=0.3n
.param r0=1.07727n r1=5.12327n r2=9.14137n r3=13.1444n r4=17.1333n r5=21.1344n
.param g0=1.02861n g1=5.03061n g2=9.07871n g3=13.0957n g4=17.0847n g5=21.0857n gst=1.01667n gf=60e9 gfst=60e9
.param gw0=0.575n gw1=0.616667n gw2=0.591667n gw3=0.575n gw4=0.575n gw5=0.575n
.param tz0=1 tz1=2 to0=1 to1=2
.param tstop=21.656n tmax=6p
* supplies
Vdd   vdd   0  pwl(0 0 50e-12 {vdd})
Vreg  vreg  0  pwl(0 0 50e-12 {vreg})
* band bits, bit K = floor(band/2^K) mod 2, and N - 1 on n3..n0: static levels, straight from sources (a
* 200 ohm source on a gate-only node is a ~20 fs pole, which steps of several ps ring on); ltrim at 16
Vb4   bb4   0  {vdd*(floor(band/16)-2*floor(band/32))}
Vb3   bb3   0  {vdd*(floor(band/8)-2*floor(band/16))}
Vb2   bb2   0  {vdd*(floor(band/4)-2*floor(band/8))}
Vb1   bb1   0  {vdd*(floor(band/2)-2*floor(band/4))}
Vb0   bb0   0  {vdd*(band-2*floor(band/2))}
Vn3   n3    0  {vdd*(floor((ndiv-1)/8)-2*floor((ndiv-1)/16))}
Vn2   n2    0  {vdd*(floor((ndiv-1)/4)-2*floor((ndiv-1)/8))}
Vn1   n1    0  {vdd*(floor((ndiv-1)/2)-2*floor((ndiv-1)/4))}
Vn0   n0    0  {vdd*((ndiv-1)-2*floor((ndiv-1)/2))}
Vhi   hi    0  {vdd}
Vlo   lo    0  0
* the trim code: 16, 0 (t4 low) from tz0 to tz1, 31 (t3..t0 high) from to0 to to1
Vt4   t4    0  pwl(0 {vdd} {tz0} {vdd} {tz0+20e-12} 0 {tz1} 0 {tz1+20e-12} {vdd})
Vt3   t3    0  pwl(0 0 {to0} 0 {to0+20e-12} {vdd} {to1} {vdd} {to1+20e-12} 0)
Vt2   t2    0  pwl(0 0 {to0} 0 {to0+20e-12} {vdd} {to1} {vdd} {to1+20e-12} 0)
Vt1   t1    0  pwl(0 0 {to0} 0 {to0+20e-12} {vdd} {to1} {vdd} {to1+20e-12} 0)
Vt0   t0    0  pwl(0 0 {to0} 0 {to0+20e-12} {vdd} {to1} {vdd} {to1+20e-12} 0)
* divider reset released and injection enabled at trel; injection off for cycle 5 (the skip cycle)
Vrst  rst   0  pwl(0 {vdd} {trel} {vdd} {trel+20e-12} 0)
Vinj  inj_en 0  pwl(0 0 {trel} 0 {trel+20e-12} {vdd} {r4+2e-9} {vdd} {r4+2e-9+20e-12} 0 {r5+2e-9} 0 {r5+2e-9+20e-12} {vdd})
* reference
Vref  ref   0  pwl(0 0
+ {r0-12.65e-12} 0 {r0+12.65e-12} {vdd} {r0+2e-9-12.65e-12} {vdd} {r0+2e-9+12.65e-12} 0
+ {r1-12.65e-12} 0 {r1+12.65e-12} {vdd} {r1+2e-9-12.65e-12} {vdd} {r1+2e-9+12.65e-12} 0
+ {r2-12.65e-12} 0 {r2+12.65e-12} {vdd} {r2+2e-9-12.65e-12} {vdd} {r2+2e-9+12.65e-12} 0
+ {r3-12.65e-12} 0 {r3+12.65e-12} {vdd} {r3+2e-9-12.65e-12} {vdd} {r3+2e-9+12.65e-12} 0
+ {r4-12.65e-12} 0 {r4+12.65e-12} {vdd} {r4+2e-9-12.65e-12} {vdd} {r4+2e-9+12.65e-12} 0
+ {r5-12.65e-12} 0 {r5+12.65e-12} {vdd} {r5+2e-9-12.65e-12} {vdd} {r5+2e-9+12.65e-12} 0)
* time points: a sine on a 10 pF capacitor, whose charge the step control must follow (ngspice's truncation
* error: steps of about 0.13 / frequency), with a breakpoint where each span starts (the step starts small
* there); each span is a whole number of the sine's half periods, so that it ends on a zero. Frequency gf
* over each cycle's edges (gK to gK + gwK: the reference path, the window, the injected edge and the
* half-period after it, fb and refp), gfst over the start (0 to gst: the supplies, the divider's release,
* the first window). Elsewhere, with only the ring and the divider switching, the largest step is tmax (8
* and 10 ps stopped on 'Timestep too small' at refbuf's and pulse's nodes, with the ring held by the
* capture or at ref's fall). It drives nothing else.
Vgb   gb    0  pwl(0 0 {gst} 0 {gst+1e-12} 1m
+ {g0} 0 {g0+1e-12} 1m {g1} 1m {g1+1e-12} 0 {g2} 0 {g2+1e-12} 1m {g3} 1m {g3+1e-12} 0 {g4} 0 {g4+1e-12} 1m {g5} 1m {g5+1e-12} 0)
Rgb   gb    0  1g
Bgs   gs    0  v={sin(6.283185307*gfst*time)*(1-u(time-gst))
+ +sin(6.283185307*gf*(time-g0))*(u(time-g0)-u(time-g0-gw0))
+ +sin(6.283185307*gf*(time-g1))*(u(time-g1)-u(time-g1-gw1))
+ +sin(6.283185307*gf*(time-g2))*(u(time-g2)-u(time-g2-gw2))
+ +sin(6.283185307*gf*(time-g3))*(u(time-g3)-u(time-g3-gw3))
+ +sin(6.283185307*gf*(time-g4))*(u(time-g4)-u(time-g4-gw4))
+ +sin(6.283185307*gf*(time-g5))*(u(time-g5)-u(time-g5-gw5))}
Cgs   gs    0  10p
* the blocks
Xrefbuf vdd vreg 0 ref refd refp refi refbuf
Xpulse  vdd vreg 0 refi refd pulse
Xring   vreg 0 refd seli bb4 bb3 bb2 bb1 bb0 x1 x2 x3 ring
Xdiv    vreg 0 x1 n3 n2 n1 n0 rst arm divo div
Xwin    vreg 0 arm x1 x3 inj_en win seli fb win
Xlvfb   vdd vreg 0 fb fbl lvl
Xhofb   vdd 0 fbl ref fbh hold
Xtrim   vdd 0 fbh fbv t4 t3 t2 t1 t0 trim
Xlvdv   vdd vreg 0 divo divov lvl
Xpfd    vdd 0 refp fbv hi lo lo lo lo up upb dn dnb sign wide pfd
Xob     vdd 0 x2 ckout outbuf
* loads
Cck   ckout 0  20f
Cup   up    0  0.5f
Cupb  upb   0  0.5f
Cdn   dn    0  0.5f
Cdnb  dnb   0  0.5f
Csign sign  0  1f
Cwide wide  0  1f
Cdivo divov 0  1f
Cwin  win   0  0.5f
* the ring from x1 low; the detector's flip-flops clear
.ic v(x1)=0 v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd} v(xpfd.wsr)=0
.options method=trap rshunt=1e12 abstol=1e-10
.tran 0.1p {tstop} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
run
rusage totiter
wrdata lock.txt v(x1) v(x3) v(refd) v(seli) v(win) v(fb) v(refp) v(fbv)
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
.endc
.end
