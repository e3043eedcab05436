* outbuf_b: behavioural output buffer, vdd domain, non-inverting.
* Ports as the transistor outbuf: vdd vss in out  (in: the ring's x2, vreg level; out: ckout, vdd level)
* The input threshold is an absolute vth = 0.20 V (outbuf has no vreg port: half of vreg at the window
* centre). out is driven with a slew-limited current idrv drawn from vdd (charge) and returned to vss
* (discharge), so the 20 fF load costs C*vdd^2*f from vdd as in the transistor chain; idrv = 1 mA gives
* about 10 ps to mid-swing into 20 fF. vss is the deck's ground.
.subckt outbuf_b vdd vss in out vth=0.20 idrv=1m cg=1f kt=30 cin=0.5f
Bt t vss V = v(vdd)*0.5*(1 + tanh(kt*(v(in) - vth)))
Bu vdd out I = idrv*max(tanh((v(t) - v(out))/(0.1*v(vdd))), 0)
Bd out vss I = idrv*max(tanh((v(out) - v(t))/(0.1*v(vdd))), 0)
Rk t out 1g  ; defines the DC point where both drivers are off
Co out vss {cg}
Cin in vss {cin}  ; first stage's gates on the x-tap
.ends outbuf_b
