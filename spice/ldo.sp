* ldo: the ring's supply regulator (domain vdd; vreg is the ring's vreg domain).
* Ports: vdd vss (supply), vref (in: the control voltage vctrl, 0.30-0.50 V, 0.55 V at most),
* vreg (out: regulated ring supply, follows vref; ring load 0.2-2 mA), ibias (in: 10 uA pushed in by
* bias, received by the diode Nmb).
* One gain stage: an SLVT NMOS pair into a current-mirror output (a symmetrical OTA) whose output g is
* referenced to vss. g drives a current-mode buffer: Nt turns g into a current that a PMOS diode (Npd)
* mirrors 1:40 into the PMOS pass device. The diode holds the pass gate's Vsg at the value its
* current needs, whatever vdd does: the pass gate tracks vdd (PSRR), its pole sits at gm(Npd)/C(pass)
* above the loop's crossover at every load, and the gain stage never drives the pass gate's 35-55 fF.
* Compensation: the decap on vreg is the dominant pole; Rg-Cg on g is a lag network that keeps the
* DC gain (regulation, |vreg - vref| <= 2 mV) and sets the mid-band gain, hence the crossover.
* A 100 uA bleed keeps the pass current >= 0.3 mA, which halves the pass gm spread over load.
* Sized by: closed-loop bandwidth >= 40 MHz, phase margin >= 45 deg, PSRR >= 36 dB at 100 MHz at
* 0.2-2 mA, vref 0.30-0.50 V, every corner (architecture plan, budgets and design review R11);
* measured by benches/ldo.py (ldo_bw_mhz, ldo_pm_deg, psrr_db_100m, vreg_err_mv, iq_ua).
.subckt ldo vdd vss vref vreg ibias
* bias: ibias is received by a plain diode; every NMOS current source mirrors it, l = 80n for low DIBL
Nmb ibias ibias vss vss nmos_slvt l=80n nfin=8   ; 10 uA, 1.25 uA a fin: weak inversion
Nmt tail ibias vss vss nmos_slvt l=80n nfin=16   ; 20 uA tail; 0.10-0.12 V across it at vref 0.30 V
* input pair: SLVT at 0.6 uA a fin, Vgs 0.19 V, so the tail keeps 0.10 V at vref = 0.30 V
Nref a vref tail vss nmos_slvt l=40n nfin=16     ; reference side: drives the pull-up path
Nfb b vreg tail vss nmos_slvt l=40n nfin=16      ; sense side: drives the pull-down path
* PMOS loads, l = 40n at 0.4 uA a fin: Vsg 0.17 V leaves the pair 0.19 V at vref = 0.50 V, ss
Npa a a vdd vdd pmos_slvt l=40n nfin=24
Npb b b vdd vdd pmos_slvt l=40n nfin=24
* pull-up: 4 x Npa (B = 4, 40 uA), cascoded so that vdd ripple does not reach g through its drain
Npo po a vdd vdd pmos_slvt l=40n nfin=96
Npoc g vpc po vdd pmos_slvt l=40n nfin=96        ; cascode: leaves Npo 0.11-0.18 V (Rpc, Npcd)
* pull-down path: Npb copied 1:1 (cascoded the same way), then 1:4 by an NMOS mirror into g
Npc pcx b vdd vdd pmos_slvt l=40n nfin=24
Npcc c vpc pcx vdd pmos_slvt l=40n nfin=24
Nc c c vss vss nmos_slvt l=80n nfin=16           ; l = 80n: DIBL match with Nout over g = 0.17-0.32 V
Nout g c vss vss nmos_slvt l=80n nfin=64         ; 40 uA; 0.6 uA a fin keeps Vdsat below g at light load
* cascode gate: vpc = vdd - Vsg - 10 uA * Rpc, so Npo and Npc keep 0.11-0.18 V each
Npcd x x vdd vdd pmos_slvt l=40n nfin=12
Rpc x vpc {10k*rscale}                           ; I*R is PTAT and ratio-set: 0.10-0.12 V
Npcs vpc ibias vss vss nmos_slvt l=80n nfin=8    ; 10 uA
* lag network on g: above 1/(2 pi Rg Cg) = 2.4 MHz the stage gain is (B gm) * Rg; below it the
* cascoded output's full resistance holds the DC error to a few mV
Rg g gr {33k*rscale}                             ; mid-band gain: bandwidth >= 40 MHz at ss, 0.2 mA
Cg gr vss {2p*cscale}
* current-mode buffer: Nt carries 1/40 of the pass current (5-55 uA); 12 fins put g at 0.17-0.32 V
Nt pg g vss vss nmos_slvt l=40n nfin=12
Npd pg pg vdd vdd pmos_slvt l=20n nfin=32        ; same device as the pass: 1:40 mirror
* pass device: 1280 fins so that 2.2 mA at ss, vref 0.50 V (0.165 V across it) leaves it near
* saturation (Vdsat 0.16 V); its 35-55 fF gate is driven by Npd: pole 7-20x the loop's crossover
Npass vreg pg vdd vdd pmos_slvt l=20n nfin=1280
* bleed: 100 uA (10 x ibias) so the pass never carries less than 0.3 mA
Nbl vreg ibias vss vss nmos_slvt l=80n nfin=80
Cdec vreg vss {300p*cscale}                      ; dominant pole; the most allowed, for PSRR at 2 mA
Cw_tail tail vss {0.15f*wire}
Cw_a a vss {0.15f*wire}
Cw_b b vss {0.15f*wire}
Cw_po po vss {0.15f*wire}
Cw_pcx pcx vss {0.15f*wire}
Cw_c c vss {0.15f*wire}
Cw_x x vss {0.15f*wire}
Cw_vpc vpc vss {0.15f*wire}
Cw_g g vss {0.15f*wire}
Cw_gr gr vss {0.15f*wire}
Cw_pg pg vss {0.15f*wire}
Cw_vreg vreg vss {0.15f*wire}
.ends ldo
