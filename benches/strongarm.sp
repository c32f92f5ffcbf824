strongarm comparator testbench, decisions on an alternating 1 mV input
* ---------------------------------------------------------------------------
* strongarm.sp  comparator delay, decision and kickback check
* ---------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/strongarm.sp

.param vdd=1.2
.param vdiff=1m
.param vcm=0.9
.csparam vsup={vdd}
.csparam vstep={vdiff}

.option method=gear reltol=1e-4

* supplies
VDDD  vddd  0 {vdd}
VLOAD vload 0 {vdd}

* comparator clock, rises at 16 ns then every 31.25 ns
VCK ckc_src 0 pulse(0 {vdd} 15.925n 0.15n 0.15n 15n 31.25n)
RCK ckc_src ckc 100

* inputs swap polarity in the middle of every reset phase, about 700 fF each
VINP inp_src 0 pulse({vcm+vdiff/2} {vcm-vdiff/2} 36.25n 0.5n 0.5n 30.75n 62.5n)
VINN inn_src 0 pulse({vcm-vdiff/2} {vcm+vdiff/2} 36.25n 0.5n 0.5n 30.75n 62.5n)
RINP  inp_src inp 2k
RINN  inn_src inn 2k
XCINP inp 0 cap_cmim w=21.5u l=21.5u
XCINN inn 0 cap_cmim w=21.5u l=21.5u

XDUT vddd 0 inp inn ckc q qb strongarm

* four gate inputs and 15 fF of wire on each output
XLQ1 nq1 q vload 0 sg13g2_inv_1
XLQ2 nq2 q vload 0 sg13g2_inv_1
XLQ3 nq3 q vload 0 sg13g2_inv_1
XLQ4 nq4 q vload 0 sg13g2_inv_1
XLB1 nb1 qb vload 0 sg13g2_inv_1
XLB2 nb2 qb vload 0 sg13g2_inv_1
XLB3 nb3 qb vload 0 sg13g2_inv_1
XLB4 nb4 qb vload 0 sg13g2_inv_1
XWQ  q  0 cparasitic c=15f
XWQB qb 0 cparasitic c=15f

.control
save v(ckc) v(q) v(qb) v(inp) v(inn) i(VDDD)

* threshold and input sign are read before the run replaces the current plot
let vh = vsup/2
let supply = vsup
let sign1 = vstep
set vh = "$&vh"
set supply = "$&supply"
set sign1 = "$&sign1"

tran 5p 203.5n

* decision k expects q high for odd k when vdiff is positive
let period = 31.25e-9
let worst = 0
let wrong = 0
let unresolved = 0
let k = 2
while k <= 6
  let tstart = 16e-9 + (k - 1)*period - 2e-9
  let tclk = -1
  let tq = 1
  let tqb = 1
  let qlate = -9
  let qblate = -9
  let qhold = -9
  meas tran tclk when v(ckc)=$vh rise=1 td=$&tstart
  meas tran tq when v(q)=$vh cross=1 td=$&tclk
  meas tran tqb when v(qb)=$vh cross=1 td=$&tclk
  let tlate = tclk + 14e-9
  let thold = tclk + 31e-9
  meas tran qlate find v(q) at=$&tlate
  meas tran qblate find v(qb) at=$&tlate
  meas tran qhold find v(q) at=$&thold
  let want = ($sign1*(1 - 2*((k - 1) % 2))) gt 0
  let valid = (tclk gt 0) & (qlate gt -1) & (qblate gt -1) & (qhold gt -1)
  let okq = valid & ((qlate gt $vh) eq want) & ((qhold gt $vh) eq want) & ((qblate gt $vh) ne want)
  let wrong = wrong + (okq eq 0)
  let unresolved = unresolved + (abs(qlate - qblate) lt 0.8*$supply)
  let d = tq
  if tqb gt tq
    let d = tqb
  end
  let d = d - tclk
  if d gt worst
    let worst = d
  end
  let k = k + 1
end

* input disturbance during the third evaluation
let tk = 16e-9 + 2*period
let tk0 = tk - 0.2e-9
let tk1 = tk + 14e-9
let vid = v(inp) - v(inn)
let vic = (v(inp) + v(inn))/2
let vid0 = 1
let vidmax = 1
let vidmin = 1
let vicmin = -1
meas tran vid0 find vid at=$&tk0
meas tran vidmax max vid from=$&tk to=$&tk1
meas tran vidmin min vid from=$&tk to=$&tk1
meas tran vicmin min vic from=$&tk to=$&tk1
let kick_diff = vidmax - vid0
if vid0 - vidmin gt kick_diff
  let kick_diff = vid0 - vidmin
end
let kickback_diff_mv = kick_diff*1e3
let kickback_cm_mv = (0.9 - vicmin)*1e3

* supply power over four whole periods
let t1 = 16e-9 + period
let t2 = t1 + 4*period
let isup = 1
meas tran isup avg i(VDDD) from=$&t1 to=$&t2

let delay_ps = worst*1e12
let power_uw = -isup*$supply*1e6
echo "delay_ps = $&delay_ps"
echo "decisions_wrong = $&wrong"
echo "unresolved = $&unresolved"
echo "power_uw = $&power_uw"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "kickback_cm_mv = $&kickback_cm_mv"
* one run only; batch mode would run the analysis a second time
quit
.endc

.end
