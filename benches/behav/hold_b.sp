* hold_b: behavioural hold (vdd domain): out rises with in and stays high until rst is low with in low.
* Ports as the transistor hold: vdd vss in rst out. A tanh threshold on max(in, min(out, rst)), then an RC
* of its delay tdh (ln2*R*C to mid-swing). vss is the deck's ground; kt = 30 /V.
.subckt hold_b vdd vss in rst out tdh=8p co=10f kt=30 cin=0.3f
Bh t vss V = v(vdd)*0.5*(1 + tanh(kt*(max(v(in), min(v(out), v(rst))) - 0.5*v(vdd))))
Ro t out {tdh/0.6931/co}
Co out vss {co}
Cin in vss {cin}
Crs rst vss {cin}
.ends hold_b
