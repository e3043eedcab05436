* settle_fit: the ring, window and divider injected in lock at vlock, for the settling run's block
.include "../build/deck/header.spice"
.include "../build/deck/cells.spice"
* ----------------------------------------------------------------------------------------------------------
* The transistor ring at band `band` with its loads (win, div, the two level shifters, outbuf into 20 fF,
* as the ring decks of benches/presets.py), vreg held at vlock by a source, injected every reference
* cycle by the transistor pulse (its input a reference edge of 25.3 ps ramps through 200 ohm). The logic's
* start of the lock runs: the divider reset until divrst, injection from injon, the first reference edge
* (the capture) at tfirst. The settling run's block takes its delays from the injected cycles after the
* capture: the injected edge against refd, the natural falls after it, fb and fbv (fbv loaded by cfbv for
* the detector's input), and the charge that refd gives the mux (the current in Vrefdi).
* Writes fit.raw; stops tstop after the first reference edge's grid is `cycles` periods on.
* ----------------------------------------------------------------------------------------------------------
.param n=16 band=5 vlock=0.4067
.param tper=4n edge=25.3p tfirst=6n divrst=1n injon=4n cycles=3 tmax=5p rlogic=1k cfbv=1f

* ---- supplies ----
Vvss vss 0 0
Vvdd vdd vss {vdd}
Vvreg vreg vss {vlock}

* ---- reference into the pulse: its rising edges every tper from tfirst ----
Vref ref_s vss PULSE(0 {vdd} {tfirst-edge/2} {edge} {edge} {tper/2-edge} {tper})
Rref ref_s reft 200

* ---- logic outputs ----
Vbb4 bb4_s vss {vdd*(floor(band/16)-2*floor(band/32))}
Vbb3 bb3_s vss {vdd*(floor(band/8)-2*floor(band/16))}
Vbb2 bb2_s vss {vdd*(floor(band/4)-2*floor(band/8))}
Vbb1 bb1_s vss {vdd*(floor(band/2)-2*floor(band/4))}
Vbb0 bb0_s vss {vdd*(band-2*floor(band/2))}
Vn3 n3_s vss {vdd*(floor((n-1)/8)-2*floor((n-1)/16))}
Vn2 n2_s vss {vdd*(floor((n-1)/4)-2*floor((n-1)/8))}
Vn1 n1_s vss {vdd*(floor((n-1)/2)-2*floor((n-1)/4))}
Vn0 n0_s vss {vdd*((n-1)-2*floor((n-1)/2))}
Vinj_en inj_en_s vss PWL(0 0 {injon} 0 {injon+20p} {vdd})
Vdiv_rst div_rst_s vss PWL(0 {vdd} {divrst} {vdd} {divrst+20p} 0)
Rbb4 bb4_s bb4 {rlogic}
Rbb3 bb3_s bb3 {rlogic}
Rbb2 bb2_s bb2 {rlogic}
Rbb1 bb1_s bb1 {rlogic}
Rbb0 bb0_s bb0 {rlogic}
Rn3 n3_s n3 {rlogic}
Rn2 n2_s n2 {rlogic}
Rn1 n1_s n1 {rlogic}
Rn0 n0_s n0 {rlogic}
Rinj_en inj_en_s inj_en {rlogic}
Rdiv_rst div_rst_s div_rst {rlogic}

* ---- the blocks ----
xpulse vdd vreg vss reft refd_p pulse
Vrefdi refd_p refd 0
xring vreg vss refd seli bb4 bb3 bb2 bb1 bb0 x1 x2 x3 ring
xwin vreg vss arm x1 x3 inj_en win seli fb win
xdiv vreg vss x1 n3 n2 n1 n0 div_rst arm divo div
xlvlfb vdd vreg vss fb fbv lvl
xlvldivo vdd vreg vss divo divov lvl
xoutbuf vdd vss x2 ckout outbuf

* ---- loads ----
Cckout ckout vss 20f
Cfbv fbv vss {cfbv}
Cdivov divov vss 1f
Cwin win vss 0.5f

* ---- start: the ring from x1 low, as the lock runs ----
.ic v(x1)=0 v(x2)={vlock} v(x3)=0 v(xring.selb)={vlock}
.options method=trap rshunt=1e12 abstol=1e-10
.tran {tmax} {tfirst+cycles*tper+0.4n} 0 {tmax} uic
.save v(reft) v(refd) v(x1) v(x3) v(fb) v(fbv) v(seli) i(vrefdi)
.control
set filetype=binary
run
rusage all
write fit.raw
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
.endc
.end
