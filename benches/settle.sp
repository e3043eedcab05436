* settle: the loop's settling run, oscillator, divider and window as one phase-domain block
.include "../build/deck/header.spice"
.include "../build/deck/cells.spice"
* ----------------------------------------------------------------------------------------------------------
* The specification's two-run form, its settling run: every block as transistors but the ring, the divider
* and the window, which are one behavioural block (benches/behav/pdosc_b.sp) fitted at the corner: the
* free-running ring's f(vreg) about vlock (f0, kv, kv2), its mean current (i0, gi), the injected edge's delay
* from refd (dinj), the half-period lengthening after it (dd), x3's rise inside the window against the
* natural edge (dfb), the block's output delay (dout), fb's rise (trise) and the mux's load on refd (cin).
* Start as the lock runs: codes trim_code, ltrim_code; the filter at vref, vreg at vlock, the regulator's inner nodes
* at their DC values (ldo_*), the detector's flip-flops clear; the first reference edge at tfirst (the
* capture), every later one `phase` late on its grid; the pump from cpon. No divider: the block injects
* on every refd from the start. No operating point (uic): it fails on the whole transistor loop at ss.
* The block's injected edge is where its tau passes dinj, its natural edge where its p passes 1 (saved).
* Writes settle.raw; stops 0.75 of a reference period after reference edge `cycles`.
* ----------------------------------------------------------------------------------------------------------
.include "behav/pdosc_b.sp"
* trim_code, not trim: with a subcircuit that takes parameters in the deck, a parameter named as the
* subcircuit trim was undefined in the code bits
.param n=16 trim_code=20 ltrim_code=20 vref=0.4066 vlock=0.4067
.param ldo_a=0.5044 ldo_b=0.5043 ldo_c=0.2216 ldo_g=0.2160 ldo_gr=0.2160 ldo_pcx=0.5569 ldo_pg=0.5305
.param ldo_po=0.5567 ldo_tail=0.2071 ldo_vpc=0.3644 ldo_x=0.4712
.param f0=4.0012e9 kv=3.5 kv2=0 i0=0.45m gi=3.5m dinj=42.3p dd=0.26p dfb=-2.3p dout=0 trise=12.3p cin=19f
.param tper=4n edge=25.3p tfirst=6n phase=30p cpon=12n cycles=10 tmax=100p rlogic=1k

* ---- supplies ----
Vvss vss 0 0
Vvdd vdd_s vss {vdd}
Rvdd vdd_s vdd 1m

* ---- reference: the capture edge at tfirst, then edges `phase` late on its grid ----
* ramps of 25.3 ps through 200 ohm, as the lock runs; the two sources in series never overlap
Vref0 ref_s ref_m PWL(0 0 {tfirst-edge/2} 0 {tfirst+edge/2} {vdd} {tfirst+tper/2-edge/2} {vdd}
+ {tfirst+tper/2+edge/2} 0)
Vref1 ref_m vss PULSE(0 {vdd} {tfirst+tper+phase-edge/2} {edge} {edge} {tper/2-edge} {tper})
Rref ref_s ref 200

* ---- logic outputs ----
* code bit K = floor(code/2^K) mod 2, at vdd level behind a gate's output resistance
Vt4 t4_s vss {vdd*(floor(trim_code/16)-2*floor(trim_code/32))}
Vt3 t3_s vss {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
Vt2 t2_s vss {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
Vt1 t1_s vss {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
Vt0 t0_s vss {vdd*(trim_code-2*floor(trim_code/2))}
Vlt4 lt4_s vss {vdd*(floor(ltrim_code/16)-2*floor(ltrim_code/32))}
Vlt3 lt3_s vss {vdd*(floor(ltrim_code/8)-2*floor(ltrim_code/16))}
Vlt2 lt2_s vss {vdd*(floor(ltrim_code/4)-2*floor(ltrim_code/8))}
Vlt1 lt1_s vss {vdd*(floor(ltrim_code/2)-2*floor(ltrim_code/4))}
Vlt0 lt0_s vss {vdd*(ltrim_code-2*floor(ltrim_code/2))}
Vcp_en cp_en_s vss PWL(0 0 {cpon} 0 {cpon+20p} {vdd})
Vcp_cal cp_cal_s vss 0
Vvc_preset vc_preset_s vss 0
Vvc_top vc_top_s vss 0
Vvc_bot vc_bot_s vss 0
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
Rcp_en cp_en_s cp_en {rlogic}
Rcp_cal cp_cal_s cp_cal {rlogic}
Rvc_preset vc_preset_s vc_preset {rlogic}
Rvc_top vc_top_s vc_top {rlogic}
Rvc_bot vc_bot_s vc_bot {rlogic}

* ---- the blocks ----
xrefbuf vdd vreg vss ref refd refp refi refbuf
xpulse vdd vreg vss refi refd pulse
xosc vreg vss refd fb pdosc_b ndiv={n} f0={f0} v0={vlock} kv={kv} kv2={kv2} i0={i0} gi={gi}
+ dinj={dinj} dd={dd} dfb={dfb} dout={dout} trise={trise} cin={cin} tout={1.5*tper}
xlvlfb vdd vreg vss fb fbl lvl
xholdfb vdd vss fbl ref fbh hold
xtrim vdd vss fbh fbv t4 t3 t2 t1 t0 trim
xpfd vdd vss refp fbv lt4 lt3 lt2 lt1 lt0 up upb dn dnb sign wide pfd
xcp vdd vss up upb dn dnb cp_en ibcp vcp cp
xlf vdd vss vcp vctrl vc_preset vpre cp_cal lf
xldo vdd vss vctrl vreg ibldo ldo
xbias vdd vss vc_top vc_bot ibcp ibldo vpre bias

* ---- loads ----
Csign sign vss 1f
Cwide wide vss 1f

* ---- start ----
.ic v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd} v(xpfd.wsr)=0
+ v(xldo.a)={ldo_a} v(xldo.b)={ldo_b} v(xldo.c)={ldo_c} v(xldo.g)={ldo_g} v(xldo.gr)={ldo_gr}
+ v(xldo.pcx)={ldo_pcx} v(xldo.pg)={ldo_pg} v(xldo.po)={ldo_po} v(xldo.tail)={ldo_tail}
+ v(xldo.vpc)={ldo_vpc} v(xldo.x)={ldo_x}
+ v(vreg)={vlock} v(vcp)={vref} v(vctrl)={vref}

* ---- run ----
* the largest step tmax is the reference's business, not the ring's: the block's edges are crossings of
* its integrators, whatever the step
.options method=trap rshunt=1e12 abstol=1e-10
.tran {tmax} {tfirst+cycles*tper+phase+0.75*tper} 0 {tmax} uic
.save v(ref) v(refp) v(refi) v(refd) v(fb) v(fbv) v(up) v(dn) v(vcp) v(vctrl) v(vreg) v(xosc.p) v(xosc.tau)
.control
set filetype=binary
run
rusage all
write settle.raw
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
.endc
.end
