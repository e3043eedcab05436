* ripple: the whole MDLL on transistors in lock, 100 MHz ripple on vdd ahead of the regulator
.include "../build/deck/header.spice"
.include "../build/deck/cells.spice"
* ----------------------------------------------------------------------------------------------------------
* The loop bench's lock deck (benches/loopdeck.py, every block as transistors) started in lock with phase
* error 0: codes band, trimcode, ltrimcode; the filter at vref, vreg at vlock, the regulator's inner nodes at
* their DC values (ldo_*), the detector's flip-flops clear; the logic's start: the divider reset until
* divrst, injection from injon, the pump from cpon. The regulator and bias sit on vddreg: rip_vdd is the
* ripple's peak on vdd (every other block), rip_reg on vddreg; each supply behind rvdd.
* No operating point (uic): it fails on the whole transistor loop at ss.
* Writes loop.raw; stops 0.75 of a reference period after reference edge `cycles`.
* ----------------------------------------------------------------------------------------------------------
* codes: trimcode, ltrimcode (a parameter named trim reads as undefined in ngspice's expressions)
.param n=16 band=5 trimcode=20 ltrimcode=20 vref=0.4066 vlock=0.4067
.param ldo_a=0.5044 ldo_b=0.5043 ldo_c=0.2216 ldo_g=0.2160 ldo_gr=0.2160 ldo_pcx=0.5569 ldo_pg=0.5305
.param ldo_po=0.5567 ldo_tail=0.2071 ldo_vpc=0.3644 ldo_x=0.4712
.param rip_vdd=10m rip_reg=10m frip=100meg rvdd=1m
.param tper=4n edge=25.3p tfirst=6n divrst=1n injon=4n cpon=12n cycles=15 tmax=5p rlogic=1k

* ---- supplies ----
Vvss vss 0 0
Vvdd vdd_s vss SIN({vdd} {rip_vdd} {frip} 0 0 0)
Rvdd vdd_s vdd {rvdd}
Vvddreg vddreg_s vss SIN({vdd} {rip_reg} {frip} 0 0 0)
Rvddreg vddreg_s vddreg {rvdd}

* ---- reference ----
* ramps of 25.3 ps, no whole number of tmax: a time point within rounding of a corner collapses the step
Vref ref_s vss PULSE(0 {vdd} {tfirst-edge/2} {edge} {edge} {tper/2-edge} {tper})
Rref ref_s ref 200

* ---- logic outputs ----
* code bit K = floor(code/2^K) mod 2, at vdd level behind a gate's output resistance
Vbb4 bb4_s vss {vdd*(floor(band/16)-2*floor(band/32))}
Vbb3 bb3_s vss {vdd*(floor(band/8)-2*floor(band/16))}
Vbb2 bb2_s vss {vdd*(floor(band/4)-2*floor(band/8))}
Vbb1 bb1_s vss {vdd*(floor(band/2)-2*floor(band/4))}
Vbb0 bb0_s vss {vdd*(band-2*floor(band/2))}
Vt4 t4_s vss {vdd*(floor(trimcode/16)-2*floor(trimcode/32))}
Vt3 t3_s vss {vdd*(floor(trimcode/8)-2*floor(trimcode/16))}
Vt2 t2_s vss {vdd*(floor(trimcode/4)-2*floor(trimcode/8))}
Vt1 t1_s vss {vdd*(floor(trimcode/2)-2*floor(trimcode/4))}
Vt0 t0_s vss {vdd*(trimcode-2*floor(trimcode/2))}
Vlt4 lt4_s vss {vdd*(floor(ltrimcode/16)-2*floor(ltrimcode/32))}
Vlt3 lt3_s vss {vdd*(floor(ltrimcode/8)-2*floor(ltrimcode/16))}
Vlt2 lt2_s vss {vdd*(floor(ltrimcode/4)-2*floor(ltrimcode/8))}
Vlt1 lt1_s vss {vdd*(floor(ltrimcode/2)-2*floor(ltrimcode/4))}
Vlt0 lt0_s vss {vdd*(ltrimcode-2*floor(ltrimcode/2))}
Vn3 n3_s vss {vdd*(floor((n-1)/8)-2*floor((n-1)/16))}
Vn2 n2_s vss {vdd*(floor((n-1)/4)-2*floor((n-1)/8))}
Vn1 n1_s vss {vdd*(floor((n-1)/2)-2*floor((n-1)/4))}
Vn0 n0_s vss {vdd*((n-1)-2*floor((n-1)/2))}
Vinj_en inj_en_s vss PWL(0 0 {injon} 0 {injon+20p} {vdd})
Vdiv_rst div_rst_s vss PWL(0 {vdd} {divrst} {vdd} {divrst+20p} 0)
Vcp_en cp_en_s vss PWL(0 0 {cpon} 0 {cpon+20p} {vdd})
Vcp_cal cp_cal_s vss 0
Vvc_preset vc_preset_s vss 0
Vvc_top vc_top_s vss 0
Vvc_bot vc_bot_s vss 0
Rbb4 bb4_s bb4 {rlogic}
Rbb3 bb3_s bb3 {rlogic}
Rbb2 bb2_s bb2 {rlogic}
Rbb1 bb1_s bb1 {rlogic}
Rbb0 bb0_s bb0 {rlogic}
Rt4 t4_s t4 {rlogic}
Rt3 t3_s t3 {rlogic}
Rt2 t2_s t2 {rlogic}
Rt1 t1_s t1 {rlogic}
Rt0 t0_s t0 {rlogic}
Rlt4 lt4_s lt4 {rlogic}
Rlt3 lt3_s lt3 {rlogic}
Rlt2 lt2_s lt2 {rlogic}
Rlt1 lt1_s lt1 {rlogic}
Rlt0 lt0_s lt0 {rlogic}
Rn3 n3_s n3 {rlogic}
Rn2 n2_s n2 {rlogic}
Rn1 n1_s n1 {rlogic}
Rn0 n0_s n0 {rlogic}
Rinj_en inj_en_s inj_en {rlogic}
Rdiv_rst div_rst_s div_rst {rlogic}
Rcp_en cp_en_s cp_en {rlogic}
Rcp_cal cp_cal_s cp_cal {rlogic}
Rvc_preset vc_preset_s vc_preset {rlogic}
Rvc_top vc_top_s vc_top {rlogic}
Rvc_bot vc_bot_s vc_bot {rlogic}

* ---- the blocks ----
xrefbuf vdd vreg vss ref refd refp refi refbuf
xpulse vdd vreg vss refi refd pulse
xring vreg vss refd seli bb4 bb3 bb2 bb1 bb0 x1 x2 x3 ring
xwin vreg vss arm x1 x3 inj_en win seli fb win
xdiv vreg vss x1 n3 n2 n1 n0 div_rst arm divo div
xlvlfb vdd vreg vss fb fbl lvl
xholdfb vdd vss fbl ref fbh hold
xtrim vdd vss fbh fbv t4 t3 t2 t1 t0 trim
xlvldivo vdd vreg vss divo divov lvl
xpfd vdd vss refp fbv lt4 lt3 lt2 lt1 lt0 up upb dn dnb sign wide pfd
xcp vdd vss up upb dn dnb cp_en ibcp vcp cp
xlf vdd vss vcp vctrl vc_preset vpre cp_cal lf
xldo vddreg vss vctrl vreg ibldo ldo
xbias vddreg vss vc_top vc_bot ibcp ibldo vpre bias
xoutbuf vdd vss x2 ckout outbuf

* ---- loads ----
Cckout ckout vss 20f
Csign sign vss 1f
Cwide wide vss 1f
Cdivov divov vss 1f
Cwin win vss 0.5f

* ---- start ----
.ic v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd} v(xpfd.wsr)=0
+ v(xldo.a)={ldo_a} v(xldo.b)={ldo_b} v(xldo.c)={ldo_c} v(xldo.g)={ldo_g} v(xldo.gr)={ldo_gr}
+ v(xldo.pcx)={ldo_pcx} v(xldo.pg)={ldo_pg} v(xldo.po)={ldo_po} v(xldo.tail)={ldo_tail}
+ v(xldo.vpc)={ldo_vpc} v(xldo.x)={ldo_x}
+ v(vreg)={vlock} v(vcp)={vref} v(vctrl)={vref} v(x1)=0 v(x2)={vlock} v(x3)=0

* ---- run ----
* the stop computed in the .tran line, after every .param (the script's come after the defaults)
* rshunt: without it a run takes 30 % more iterations; abstol 1e-10 A: 2.5x faster, edges within 0.04 ps
.options method=trap rshunt=1e12 abstol=1e-10
.tran {tmax} {tfirst+cycles*tper+0.75*tper} 0 {tmax} uic
.save v(ref) v(refp) v(refi) v(refd) v(fb) v(fbv) v(x1) v(x2) v(x3) v(seli) v(win) v(arm) v(up) v(dn)
+ v(ckout) v(vcp) v(vctrl) v(vreg) i(vvdd)
.control
set filetype=binary
run
write loop.raw
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
.endc
.end
