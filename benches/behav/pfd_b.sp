* pfd_b: behavioural phase-frequency detector, vdd domain.
* Ports as the transistor pfd: vdd vss refp fb lt4 lt3 lt2 lt1 lt0 up upb dn dnb sign wide
*   refp, fb (from lvl), lt4..lt0 (ltrim, vdd-level bits); outputs at vdd level.
* Two flip-flops (D = 1): up is set by refp rising, dn by fb rising; both reset trst = 20 ps after both
*   are high (AND reset with delay, 15-30 ps in the plan); both are also cleared at each falling edge of
*   refp (midway between injections). refp leads (ring slow) -> up -> vctrl rises -> ring faster.
*   Each flip-flop is a set-reset latch set by a tpw = 10 ps pulse from its input's rising edge, reset
*   dominant; the set pulse ends before the reset can come, so a reset is never undone.
* ltrim: refp passes a delay of tdo + lsb*lt before its flip-flop (the trim cell), fb a copy at code 16,
*   so lt = 16 adds no offset and each step moves the lock point by lsb = 1.5 ps (fb later for lt > 16).
* sign: fb sampled at refp rising on the undelayed pair: 1 when fb comes before refp (the ring is early),
*   held for the whole reference cycle (as the transistor pfd defines it).
* wide: set when up or dn is still high tw = 60 ps after its own rise; held through refp's low half,
*   where the logic samples it, and cleared at the next rising edge of refp.
* Form: inside, logic levels are 0..1 V. A node is an RC (delay ln2*R*C to mid-swing) from a target that
*   is a polynomial of input levels; a level is a tanh threshold at half swing. A latch's target is
*   (1 - reset)*(set + (1 - set)*own level): it holds by feeding back its own level. vss is the deck's ground.
* Thresholds: kt = 30 /V on inputs, ki = 10 on internal 0..1 V nodes, 3 ps latches: each transition
*   spans a few 1 ps time steps, so edge times fall between steps and are not snapped to them.
.subckt pfd_b vdd vss refp fb lt4 lt3 lt2 lt1 lt0 up upb dn dnb sign wide
+ trst=20p tpw=10p tw=60p tdo=10p lsb=1.5p tdg=10p tq=3p cg=1f co=10f kt=30 ki=10 cin=0.3f
* levels of the inputs and of the internal nodes
Bhr hr vss V = 0.5*(1 + tanh(kt*(v(refp) - 0.5*v(vdd))))
Bhf hf vss V = 0.5*(1 + tanh(kt*(v(fb) - 0.5*v(vdd))))
* refp clearly low (the sign flop's master open), clearly high (its slave open)
Bk0 k0 vss V = 0.5*(1 - tanh(kt*(v(refp) - 0.4*v(vdd))))
Bk1 k1 vss V = 0.5*(1 + tanh(kt*(v(refp) - 0.6*v(vdd))))
Bhrl hrl vss V = 0.5*(1 + tanh(ki*(v(rl) - 0.5)))
Bhfl hfl vss V = 0.5*(1 + tanh(ki*(v(fl) - 0.5)))
Bhrd hrd vss V = 0.5*(1 + tanh(ki*(v(rd) - 0.5)))
Bhfd hfd vss V = 0.5*(1 + tanh(ki*(v(fd) - 0.5)))
Bhpd hpd vss V = 0.5*(1 + tanh(ki*(v(pd) - 0.5)))
Bhrs hrs vss V = 0.5*(1 + tanh(ki*(v(rs) - 0.5)))
Bhqu hqu vss V = 0.5*(1 + tanh(ki*(v(qu) - 0.5)))
Bhqd hqd vss V = 0.5*(1 + tanh(ki*(v(qd) - 0.5)))
Bhsm hsm vss V = 0.5*(1 + tanh(ki*(v(sm) - 0.5)))
Bhss hss vss V = 0.5*(1 + tanh(ki*(v(ss) - 0.5)))
Bhud hud vss V = 0.5*(1 + tanh(ki*(v(ud) - 0.5)))
Bhdd hdd vss V = 0.5*(1 + tanh(ki*(v(dd) - 0.5)))
Bhwl hwl vss V = 0.5*(1 + tanh(ki*(v(wl) - 0.5)))
* ltrim code; the trim cells ahead of the flip-flops (refp by the code, fb by a copy at 16)
Bc nc vss V = (v(lt4) > 0.5*v(vdd) ? 16 : 0) + (v(lt3) > 0.5*v(vdd) ? 8 : 0) + (v(lt2) > 0.5*v(vdd) ? 4 : 0)
+ + (v(lt1) > 0.5*v(vdd) ? 2 : 0) + (v(lt0) > 0.5*v(vdd) ? 1 : 0)
Brl vss rl I = cg*0.6931/(tdo + lsb*v(nc))*(v(hr) - v(rl))
Rfl hf fl {(tdo + 16*lsb)/0.6931/cg}
* delayed copies (tpw) for the rising-edge pulses, the clear at refp falling (cl) and the pulse at refp
* rising (cr, which clears wide)
Rrd hrl rd {tpw/0.6931/cg}
Rfd hfl fd {tpw/0.6931/cg}
Rpd hr pd {tpw/0.6931/cg}
* AND reset delayed trst (released in 2 ps); rr = reset or clear
Bar ar vss V = v(hqu)*v(hqd)
Brs vss rs I = cg*0.6931*(v(ar) - v(rs))/(v(ar) > v(rs) ? trst : 2p)
Bcl cl vss V = (1 - v(hr))*v(hpd)
Bcr cr vss V = v(hr)*(1 - v(hpd))
Brr rr vss V = 1 - (1 - v(hrs))*(1 - v(cl))
* the two flip-flops
Btu tu vss V = (1 - v(rr))*(1 - (1 - v(hrl)*(1 - v(hrd)))*(1 - v(hqu)))
Btd td vss V = (1 - v(rr))*(1 - (1 - v(hfl)*(1 - v(hfd)))*(1 - v(hqd)))
Rqu tu qu {tq/cg}
Rqd td qd {tq/cg}
* sign: fb sampled at refp rising
Btsm tsm vss V = v(k0)*v(hf) + (1 - v(k0))*v(hsm)
Btss tss vss V = v(k1)*v(hsm) + (1 - v(k1))*v(hss)
Rsm tsm sm {tq/cg}
Rss tss ss {tq/cg}
* wide: up or dn still high tw after its rise (copies rise in tw, fall in 2 ps); cleared at refp rising
Bud vss ud I = cg*0.6931*(v(hqu) - v(ud))/(v(hqu) > v(ud) ? tw : 2p)
Bdd vss dd I = cg*0.6931*(v(hqd) - v(dd))/(v(hqd) > v(dd) ? tw : 2p)
Btwl twl vss V = (1 - v(cr))*(1 - (1 - v(hqu)*v(hud))*(1 - v(hqd)*v(hdd))*(1 - v(hwl)))
Rwl twl wl {tq/cg}
Crl rl vss {cg}
Cfl fl vss {cg}
Crd rd vss {cg}
Cfd fd vss {cg}
Cpd pd vss {cg}
Crs rs vss {cg}
Cqu qu vss {cg}
Cqd qd vss {cg}
Csm sm vss {cg}
Css ss vss {cg}
Cud ud vss {cg}
Cdd dd vss {cg}
Cwl wl vss {cg}
* outputs at vdd level, tdg to mid-swing; co makes a few fF of load a small change
Bo1 o1 vss V = v(vdd)*v(hqu)
Bo2 o2 vss V = v(vdd)*(1 - v(hqu))
Bo3 o3 vss V = v(vdd)*v(hqd)
Bo4 o4 vss V = v(vdd)*(1 - v(hqd))
Bo5 o5 vss V = v(vdd)*v(hss)
Bo6 o6 vss V = v(vdd)*v(hwl)
Ro1 o1 up {tdg/0.6931/co}
Ro2 o2 upb {tdg/0.6931/co}
Ro3 o3 dn {tdg/0.6931/co}
Ro4 o4 dnb {tdg/0.6931/co}
Ro5 o5 sign {tdg/0.6931/co}
Ro6 o6 wide {tdg/0.6931/co}
Co1 up vss {co}
Co2 upb vss {co}
Co3 dn vss {co}
Co4 dnb vss {co}
Co5 sign vss {co}
Co6 wide vss {co}
Cinr refp vss {cin}  ; input gates
Cinf fb vss {cin}
.ends pfd_b
