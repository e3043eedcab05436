* lf_b: behavioural loop filter with its preset and calibration switches.
* Ports as the transistor lf: vdd vss vcp vctrl preset vpre cal
*   vcp: pump output; vctrl: control voltage to the regulator; preset, cal: vdd-level logic bits;
*   vpre: preset voltage from bias.
* C1 = c1a + c1b on vcp, R from vcp to vctrl, C2 on vctrl. C1 + C2 = 4 pF sets the per-cycle gain
*   G = Icp*(d ln f/dV)/((C1 + C2)*f_ref) = 0.05 at 20 uA and 2.5 /V; C2 = C1/4; the R-C pole
*   1/(2 pi R C1 C2/(C1 + C2)) = 50 MHz (>= 20 MHz). cal high switches c1b out (C1 + C2 from 4 to
*   2 pF: the gain doubles during calibration); preset high ties vcp and vctrl to vpre. Switches are
*   conductances gsw (1 kohm on) set by the vdd-level bits, standing for transmission gates.
* Passives scale with the corner's rscale and cscale, as the transistor filter's do. vss is the deck's ground.
.subckt lf_b vdd vss vcp vctrl preset vpre cal c1a=1.2p c1b=2.0p c2=0.8p r=5k gsw=1m kt=30 cin=0.3f
C1a vcp vss {c1a*cscale}  ; always in: C1 during calibration
C1b n1b vss {c1b*cscale}  ; switched out while cal is high
R1 vcp vctrl {r*rscale}  ; R-C2 pole at 50 MHz
C2 vctrl vss {c2*cscale}  ; C2 = C1/4
Bsc n1b vcp I = gsw*(0.5*(1 - tanh(kt*(v(cal) - 0.5*v(vdd)))) + 1e-9)*(v(n1b) - v(vcp))
Bp1 vpre vcp I = gsw*0.5*(1 + tanh(kt*(v(preset) - 0.5*v(vdd))))*(v(vpre) - v(vcp))
Bp2 vpre vctrl I = gsw*0.5*(1 + tanh(kt*(v(preset) - 0.5*v(vdd))))*(v(vpre) - v(vctrl))
Cpr preset vss {cin}  ; switch gates
Cca cal vss {cin}
.ends lf_b
