clkgen testbench
* ---------------------------------------------------------------------------
* clkgen.sp  clock generator testbench with switch and wire loads
* ---------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/clkgen.sp

.param vdd=1.2
.param tper=31.25n
.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supply and clock
* ---------------------------------------------------------------------------
vddd  vddd  0     {vdd}
vss   vss   0     0
vclk  clks  0     pulse(0 {vdd} 1n 0.2n 0.2n {tper/2-0.2n} {tper})
rclk  clks  clk   100

xdut vddd vss clk p1 p1b p1d p1db p2 p2b p2d p2db ckc clkgen

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* Gate widths give the named charge over a full swing (1.69 fF/um NMOS and
* 1.44 fF/um PMOS at tt) with source and drain held at the rail.

* NMOS switch gates, 250 fF
xg1    vss   p1    vss   vss   sg13_lv_nmos w=148u l=0.13u ng=20 ad=44p as=44p pd=300u ps=300u
xg2    vss   p2    vss   vss   sg13_lv_nmos w=148u l=0.13u ng=20 ad=44p as=44p pd=300u ps=300u

* PMOS switch gates, 100 fF
xg1b   vddd  p1b   vddd  vddd  sg13_lv_pmos w=69u  l=0.13u ng=10 ad=21p as=21p pd=140u ps=140u
xg2b   vddd  p2b   vddd  vddd  sg13_lv_pmos w=69u  l=0.13u ng=10 ad=21p as=21p pd=140u ps=140u

* transmission-gate halves, 400 fF
xg1d   vss   p1d   vss   vss   sg13_lv_nmos w=237u l=0.13u ng=32 ad=71p as=71p pd=480u ps=480u
xg2d   vss   p2d   vss   vss   sg13_lv_nmos w=237u l=0.13u ng=32 ad=71p as=71p pd=480u ps=480u
xg1db  vddd  p1db  vddd  vddd  sg13_lv_pmos w=278u l=0.13u ng=36 ad=83p as=83p pd=560u ps=560u
xg2db  vddd  p2db  vddd  vddd  sg13_lv_pmos w=278u l=0.13u ng=36 ad=83p as=83p pd=560u ps=560u

* comparator clock inputs, 60 fF
xgck   vss   ckc   vss   vss   sg13_lv_nmos w=36u  l=0.13u ng=6  ad=11p as=11p pd=73u  ps=73u

* wiring
xw1    p1    vss   cparasitic c=100f
xw2    p2    vss   cparasitic c=100f
xw1d   p1d   vss   cparasitic c=100f
xw2d   p2d   vss   cparasitic c=100f
xw1db  p1db  vss   cparasitic c=100f
xw2db  p2db  vss   cparasitic c=100f
xwck   ckc   vss   cparasitic c=30f

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------
* Edges are taken at half supply in the third and fourth clock periods, after
* the start-up cycles. Gaps and delays are in ns. nonoverlap_max_ns is the
* larger delayed-phase gap (P1D to P2, P2D to P1). The phase-to-phase gap also
* holds the P1D delay and is reported apart as nonoverlap_pp_max_ns. A failed
* measurement leaves its figure without a number.

.csparam vdd  = {vdd}
.csparam tper = {tper}
.tran 20p {4*tper}
.save v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(ckc) i(vddd)

.control
run

let vh  = vdd/2
let vlo = 0.1*vdd
let vhi = 0.9*vdd
let t0  = 2*tper + 1n
let t1  = t0 + tper
let tp1 = t0 + 5n
let tp2 = t0 + tper/2 + 5n

* non-overlap gaps
meas tran g1 trig v(p1d) val=$&vh fall=1 td=$&tp1 targ v(p2) val=$&vh rise=1 td=$&tp1
meas tran g2 trig v(p2d) val=$&vh fall=1 td=$&tp2 targ v(p1) val=$&vh rise=1 td=$&tp2
meas tran g3 trig v(p1)  val=$&vh fall=1 td=$&tp1 targ v(p2) val=$&vh rise=1 td=$&tp1
meas tran g4 trig v(p2)  val=$&vh fall=1 td=$&tp2 targ v(p1) val=$&vh rise=1 td=$&tp2

* delayed phases
meas tran d1f trig v(p1) val=$&vh fall=1 td=$&tp1 targ v(p1d) val=$&vh fall=1 td=$&tp1
meas tran d2f trig v(p2) val=$&vh fall=1 td=$&tp2 targ v(p2d) val=$&vh fall=1 td=$&tp2
meas tran d1r trig v(p1) val=$&vh rise=1 td=$&tp2 targ v(p1d) val=$&vh rise=1 td=$&tp2
meas tran d2r trig v(p2) val=$&vh rise=1 td=$&tp1 targ v(p2d) val=$&vh rise=1 td=$&tp1

* phase widths
meas tran w2 trig v(p2) val=$&vh rise=1 td=$&tp1 targ v(p2) val=$&vh fall=1 td=$&tp1
meas tran w1 trig v(p1) val=$&vh rise=1 td=$&tp2 targ v(p1) val=$&vh fall=1 td=$&tp2

* comparator clock
meas tran ckr trig v(p1)  val=$&vh fall=1 td=$&tp1 targ v(ckc) val=$&vh rise=1 td=$&tp1
meas tran ckf trig v(ckc) val=$&vh fall=1 td=$&tp2 targ v(p1)  val=$&vh rise=1 td=$&tp2

* phase to complement skew
meas tran s1 trig v(p1)  val=$&vh rise=1 td=$&tp2 targ v(p1b)  val=$&vh fall=1 td=$&tp2
meas tran s2 trig v(p1)  val=$&vh fall=1 td=$&tp1 targ v(p1b)  val=$&vh rise=1 td=$&tp1
meas tran s3 trig v(p2)  val=$&vh rise=1 td=$&tp1 targ v(p2b)  val=$&vh fall=1 td=$&tp1
meas tran s4 trig v(p2)  val=$&vh fall=1 td=$&tp2 targ v(p2b)  val=$&vh rise=1 td=$&tp2
meas tran s5 trig v(p1d) val=$&vh rise=1 td=$&tp2 targ v(p1db) val=$&vh fall=1 td=$&tp2
meas tran s6 trig v(p1d) val=$&vh fall=1 td=$&tp1 targ v(p1db) val=$&vh rise=1 td=$&tp1
meas tran s7 trig v(p2d) val=$&vh rise=1 td=$&tp1 targ v(p2db) val=$&vh fall=1 td=$&tp1
meas tran s8 trig v(p2d) val=$&vh fall=1 td=$&tp2 targ v(p2db) val=$&vh rise=1 td=$&tp2

* load edges, 10 to 90 percent
meas tran e1 trig v(p1)   val=$&vlo rise=1 td=$&tp2 targ v(p1)   val=$&vhi rise=1 td=$&tp2
meas tran e2 trig v(p1)   val=$&vhi fall=1 td=$&tp1 targ v(p1)   val=$&vlo fall=1 td=$&tp1
meas tran e3 trig v(p2)   val=$&vlo rise=1 td=$&tp1 targ v(p2)   val=$&vhi rise=1 td=$&tp1
meas tran e4 trig v(p1d)  val=$&vlo rise=1 td=$&tp2 targ v(p1d)  val=$&vhi rise=1 td=$&tp2
meas tran e5 trig v(p1d)  val=$&vhi fall=1 td=$&tp1 targ v(p1d)  val=$&vlo fall=1 td=$&tp1
meas tran e6 trig v(p1b)  val=$&vlo rise=1 td=$&tp1 targ v(p1b)  val=$&vhi rise=1 td=$&tp1
meas tran e7 trig v(p1db) val=$&vlo rise=1 td=$&tp1 targ v(p1db) val=$&vhi rise=1 td=$&tp1
meas tran e8 trig v(p1db) val=$&vhi fall=1 td=$&tp2 targ v(p1db) val=$&vlo fall=1 td=$&tp2
meas tran e9 trig v(ckc)  val=$&vlo rise=1 td=$&tp1 targ v(ckc)  val=$&vhi rise=1 td=$&tp1

meas tran iavg avg i(vddd) from=$&t0 to=$&t1

* summary
compose gaps  values ($&g1) ($&g2) ($&g3) ($&g4)
compose gapd  values ($&g1) ($&g2)
compose gapp  values ($&g3) ($&g4)
compose rised values ($&d1r) ($&d2r)
compose skews values ($&s1) ($&s2) ($&s3) ($&s4) ($&s5) ($&s6) ($&s7) ($&s8)
compose edges values ($&e1) ($&e2) ($&e3) ($&e4) ($&e5) ($&e6) ($&e7) ($&e8) ($&e9)
let nonoverlap_min_ns    = 1e9*vecmin(gaps)
let nonoverlap_max_ns    = 1e9*vecmax(gapd)
let nonoverlap_pp_max_ns = 1e9*vecmax(gapp)
let delay_p1d_ns         = 1e9*d1f
let delay_p2d_ns         = 1e9*d2f
let rise_pd_min_ns       = 1e9*vecmin(rised)
let p2_width_ns          = 1e9*w2
let p1_width_ns          = 1e9*w1
let ckc_delay_ns         = 1e9*ckr
let ckc_lead_ns          = 1e9*ckf
let skew_max_ns          = 1e9*vecmax(abs(skews))
let edge_max_ns          = 1e9*vecmax(edges)
let supply_current_ua    = -1e6*iavg

echo nonoverlap_min_ns = $&nonoverlap_min_ns
echo nonoverlap_max_ns = $&nonoverlap_max_ns
echo nonoverlap_pp_max_ns = $&nonoverlap_pp_max_ns
echo delay_p1d_ns = $&delay_p1d_ns
echo delay_p2d_ns = $&delay_p2d_ns
echo rise_pd_min_ns = $&rise_pd_min_ns
echo p2_width_ns = $&p2_width_ns
echo p1_width_ns = $&p1_width_ns
echo ckc_delay_ns = $&ckc_delay_ns
echo ckc_lead_ns = $&ckc_lead_ns
echo skew_max_ns = $&skew_max_ns
echo edge_max_ns = $&edge_max_ns
echo supply_current_ua = $&supply_current_ua
* one run only; batch mode would run the analysis a second time
quit
.endc

.end
