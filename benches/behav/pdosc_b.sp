* pdosc_b: behavioural phase-domain ring, divider and window in one block, vreg domain.
* Ports: vreg vss refd fb
*   refd (vreg level, from pulse): the reference's injected edge; the block loads it with cin (the mux's
*   gates). fb (vreg level, into the fb level shifter): x3's rise inside the window, a real edge through
*   rout. vss is the deck's ground.
* Equations, per reference cycle k (t_refd,k: refd rising through vreg/2):
*   t_inj,k   = t_refd,k + dinj                          (the injected edge; the ring waits or is replaced)
*   t_nat,k+1 : integral from t_inj,k + dd to t_nat,k+1 of f(vreg(t)) dt = ndiv   (ndiv natural periods)
*   fb rises at t_nat,k+1 + dfb (at vreg/2 on the fb node, with dout the output stage's own delay),
*   injected or not
*   e_k+1     = t_inj,k+1 - t_nat,k+1
*   f(vreg)   = f0*exp(kv*(vreg - v0) + kv2*(vreg - v0)^2)  (the ring at the loop's band)
*   I(vreg)   = i0 + gi*(vreg - v0)                         (the ring's mean current, drawn from vreg)
* Form: integrators on capacitors; every edge is where an integrator that rises linearly passes a value,
*   so that a deck reads t_inj and t_nat from tau and p by linear interpolation, whatever its time step:
*   tau (1 V a ns): time since refd rose, ramping while refd is high (held at tend), emptied in trst once
*     refd is low; its gate q is a smooth step over refd's middle half (several time steps);
*   pa (1 V = ndiv cycles): the phase since t_inj + dd, its gate a smooth step of tau = dinj + dd +- tg;
*   p  (1 V = ndiv cycles): the ring's phase, always running at f/ndiv; in the pull window tau = ta..tb
*     (after the injected edge, so that a slow ring's fb has come, and before refd ends at ff) p is
*     pulled onto pa in tp; fb falls there, as the window's fb falls with x3 after the injection; so that
*     afterwards p is the phase since t_inj + dd: t_inj is tau = dinj, t_nat is p = 1, fb's step p = 1 +
*     (dfb - dout)*f/ndiv.
*   The two gates that start a timed integral are sstep: trapezoidal steps of a quarter of their span
*   integrate them exactly; the others are tanh steps of tw.
* Timeout: where no refd comes, a latch set when p passes 1 + tout*f/ndiv (the window's timer, about 1.5
*   reference periods after the natural edge) stands in for refd: the phase restarts as from an injected
*   edge, so fb goes on coming every ndiv periods plus tout.
* Parameters: ndiv; f0, v0, kv, kv2; i0, gi; dinj (from tau's start: the gate's offset on refd's edge in), dd, dfb,
*   dout, trise (fb's 20-80 % rise at the output stage's source), tout (s); rout, cin.
.subckt pdosc_b vreg vss refd fb ndiv=16 f0=4e9 v0=0.4 kv=2.5 kv2=0 i0=0.4m gi=2m dinj=43p dd=1p dfb=-2p
+ dout=0 trise=12p rout=1k cin=19f tout=6n ta=110p tb=175p tend=220p tg=20p tw=6p tp=4p trst=50p cm=1f cs=1p
* gates: a step from 0 to 1 over x = -1..1, odd about 0 and flat to its second derivative at both ends
* (the integral of (1 - x^2)^2), so that its integral over a crossing is exact with a few time steps
* across it: xq over refd's middle half, centred at vreg/2 (runs tau); xg over tau = dinj + dd +- tg (runs pa)
Bxq xq vss V = min(max((v(refd)/v(vreg) - 0.5)*4, -1), 1)
Bxg xg vss V = min(max((v(tau) - (dinj + dd)*1e9)/(tg*1e9), -1), 1)
* levels of refd: q (runs tau), q2 above 0.15 vreg (holds it); the timeout latch ors into both
Bq q vss V = 1 - (0.5 - v(xq)*(0.9375 - v(xq)*v(xq)*(0.625 - 0.1875*v(xq)*v(xq))))*(1 - v(hl))
Bq2 q2 vss V = 1 - (1 - 0.5*(1 + tanh(60*(v(refd)/v(vreg) - 0.15))))*(1 - v(hl))
* f/ndiv at vreg
Bfn fn vss V = f0/ndiv*exp(kv*(v(vreg) - v0) + kv2*(v(vreg) - v0)**2)
* tau: 1 V a ns since refd rose, held at tend, emptied once refd is low
Btau vss tau I = cs*(1e9*v(q)*0.5*(1 - tanh((v(tau) - tend*1e9)/(tw*1e9))) - (1 - v(q2))*v(tau)/trst)
Ctau tau vss {cs}
* pa: phase since t_inj + dd, emptied with tau
Bpa vss pa I = cs*(v(fn)*(0.5 + v(xg)*(0.9375 - v(xg)*v(xg)*(0.625 - 0.1875*v(xg)*v(xg))))
+ - (1 - v(q2))*v(pa)/trst)
Cpa pa vss {cs}
* p: the ring's phase, pulled onto pa in the window ta..tb after refd rose (gated by q2, so that tau,
* held while refd falls and emptied once it is low, does not pull again on its way down)
Bp vss p I = cs*(v(fn) + v(q2)*0.25*(1 + tanh((v(tau) - ta*1e9)/(tw*1e9)))
+ *(1 - tanh((v(tau) - tb*1e9)/(tw*1e9)))*(v(pa) - v(p))/tp)
Cp p vss {cs}
* timeout latch: set as p passes 1 + tout*f/ndiv, cleared once tau is past the pull window
Bl tl vss V = (1 - 0.5*(1 + tanh((v(tau) - (tb + tend)*0.5e9)/(tw*1e9))))
+ *(1 - (1 - 0.5*(1 + tanh((v(p) - 1 - tout*v(fn))*100)))*(1 - v(hl)))
Rl tl l {tp/cm}
Cl l vss {cm}
Bhl hl vss V = 0.5*(1 + tanh(20*(v(l) - 0.5)))
* fb: a step of trise (20-80 %) through rout into the level shifter
Bfb fbi vss V = v(vreg)*0.5*(1 + tanh((v(p) - 1 - (dfb - dout)*v(fn))/(trise/1.3863*v(fn))))
Rfb fbi fb {rout}
Cw_fb fb vss {0.15f*wire}
* the ring's mean current from vreg; the mux's gates on refd
Bload vreg vss I = i0 + gi*(v(vreg) - v0)
Crefd refd vss {cin}
.ends pdosc_b
