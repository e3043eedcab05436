* ring_free: one band of the ring free-running at one vreg, with its real loads
.include "../build/deck/header.spice"
.include "../build/deck/cells.spice"
* ----------------------------------------------------------------------------------------------------------
* The ring of spice/ring.sp at band `band`, vreg from a stiff source, refd and seli held low, each band
* bit a static vdd-level source through rsrc. Its loads as in the loop: div (clock on x1, N = 16, rst low),
* win (x1, x3; inj_en low) and outbuf (x2, on vdd, ckout into 20 fF), their outputs into the stated caps.
* Read: x1's rising crossings of vreg/2 number skip+1 and skip+1+count.
*   ta, tb   their times (s);  cycles   count
* The deck runs tstop with at most tmax a step (tt, band 16, vreg 0.40 V by default; the script sets
* them for the band and vreg from the ring bench's rough tuning model).
* ----------------------------------------------------------------------------------------------------------
.param band=16 vreg=0.40 tstop=2.126n tmax=6.69p rsrc=200
* supplies
Vdd   vdd   0  {vdd}
Vhi   nhi   0  {vdd}
Vlo   nlo   0  0
Vreg  vreg  0  {vreg}
* ammeters: the ring's vreg supply, its loads' vreg supply
Vam   vreg  vr  0
Vaml  vreg  vl  0
* band bits, bit K = floor(band/2^K) mod 2
Vb4   bs4   0  {vdd*(floor(band/16)-2*floor(band/32))}
Vb3   bs3   0  {vdd*(floor(band/8)-2*floor(band/16))}
Vb2   bs2   0  {vdd*(floor(band/4)-2*floor(band/8))}
Vb1   bs1   0  {vdd*(floor(band/2)-2*floor(band/4))}
Vb0   bs0   0  {vdd*(band-2*floor(band/2))}
Rbb4  bb4   bs4  {rsrc}
Rbb3  bb3   bs3  {rsrc}
Rbb2  bb2   bs2  {rsrc}
Rbb1  bb1   bs1  {rsrc}
Rbb0  bb0   bs0  {rsrc}
* ring: refd and seli held low
Rrefd rf    0  {rsrc}
Rseli sl    0  {rsrc}
Xring vr 0 rf sl bb4 bb3 bb2 bb1 bb0 x1 x2 x3 ring
* loads
Xdiv  vl 0 x1 nhi nhi nhi nhi nlo arm divo div
Cdivo divo  0  1f
Xwin  vl 0 arm x1 x3 nlo win ws fb win
Cwin  win   0  1f
Cws   ws    0  11f   ; the ring's seli input
Cfb   fb    0  1f
Xob   vdd 0 x2 ck outbuf
Cck   ck    0  20f
* start from no point of the cycle, without an operating point
.ic v(x1)=0 v(x2)={vreg} v(x3)=0
.options method=trap
.tran {tmax} {tstop} uic
.control
run
let half = v(vreg)[0] / 2
let cycles = 3
meas tran ta when v(x1)=$&half rise=2
meas tran tb when v(x1)=$&half rise=5
echo "cycles = $&cycles"
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
.endc
.end
