OTA loop gain in the integrating phase of the first complex integrator
* ---------------------------------------------------------------------------
* ota.sp  OTA gain and loop margins in the integrator network
* ---------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/ota.sp
.include ../cells/bias.sp

.param vdd=1.2 vcm=0.6 vrefp=0.9 vrefn=0.3
* CMFB capacitor voltage (output common mode less CMFB node), set from the transient
.param levi=0.23 levq=0.23 levs=0.22
* width of the output-sampling switch, as in the first complex integrator
.param wsample=8u
.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supplies, reference current and clocks
* ---------------------------------------------------------------------------
VDDI    vddi   0      {vdd}
VDDQ    vddq   0      {vdd}
VDDS    vdds   0      {vdd}
VDDB    vddb   0      {vdd}
VDDR    vddr   0      {vdd}
VVCM    vcm    0      {vcm}
IREF    vddb   ibias  10u
RREF    vddb   ibias  10meg

* The phases start in p2, so .op and .ac see p2 frozen.
VP1     p1s    0      pulse(0     {vdd} 15.5n 0.15n 0.15n 14.8n  31.25n)
VP1B    p1bs   0      pulse({vdd} 0     15.5n 0.15n 0.15n 14.8n  31.25n)
VP2     p2s    0      pulse({vdd} 0     15n   0.15n 0.15n 15.65n 31.25n)
VP2B    p2bs   0      pulse(0     {vdd} 15n   0.15n 0.15n 15.65n 31.25n)
RP1     p1s    p1     100
RP1B    p1bs   p1b    100
RP2     p2s    p2     100
RP2B    p2bs   p2b    100

* The sampling-phase loop has the phases swapped, so .op and .ac see it in p1.
RP1S    p2s    p1_s   100
RP1BS   p2bs   p1b_s  100
RP2S    p1s    p2_s   100
RP2BS   p1bs   p2b_s  100

XBIAS   vddb   0      ibias  vcmi   vbp    vbpc   vbnc   vbn    bias

* ---------------------------------------------------------------------------
* Capacitor banks of the summing node
* ---------------------------------------------------------------------------
.subckt units8 a b
XC1     a      b      cap_cmim w=5u l=5u
XC2     a      b      cap_cmim w=5u l=5u
XC3     a      b      cap_cmim w=5u l=5u
XC4     a      b      cap_cmim w=5u l=5u
XC5     a      b      cap_cmim w=5u l=5u
XC6     a      b      cap_cmim w=5u l=5u
XC7     a      b      cap_cmim w=5u l=5u
XC8     a      b      cap_cmim w=5u l=5u
.ends units8

.subckt units21 a b
XC1     a      b      units8
XC2     a      b      units8
XC3     a      b      cap_cmim w=5u l=5u
XC4     a      b      cap_cmim w=5u l=5u
XC5     a      b      cap_cmim w=5u l=5u
XC6     a      b      cap_cmim w=5u l=5u
XC7     a      b      cap_cmim w=5u l=5u
.ends units21

.subckt units32 a b
XC1     a      b      units8
XC2     a      b      units8
XC3     a      b      units8
XC4     a      b      units8
.ends units32

* ---------------------------------------------------------------------------
* Input offset for the DC sweep
* ---------------------------------------------------------------------------
* The I and Q summing nodes are held at VCMI through these, with vdif split
* between the two sides. vdif is zero except in the gain sweep.
VDIF    vdif   0      dc 0
EDCP    dcp    vcmi   vdif   0    0.5
EDCN    dcn    vcmi   vdif   0    -0.5

* ---------------------------------------------------------------------------
* I loop
* ---------------------------------------------------------------------------
XOTAI   vddi 0 sinp_i sinn_i xp_i xn_i vcm vbp vbpc vbnc vbn p1 p1b p2 p2b ota

* loop-gain probe at the outputs (x: OTA side, y: network side)
VTPI    yp_i   xp_i   dc 0 ac 0
VTNI    yn_i   xn_i   dc 0 ac 0
ITPI    0      xp_i   dc 0 ac 0
ITNI    0      xn_i   dc 0 ac 0

* integrating capacitors, closed p2 switches and branch capacitors
XCIP    yp_i   sinn_i units8
XCIN    yn_i   sinp_i units8
XSWP    bp_i   vddi   sinp_i 0    sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XSWN    bn_i   vddi   sinn_i 0    sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XCBP    bp_i   vcm    units21
XCBN    bn_i   vcm    units21
XWOP    yp_i   0      cparasitic c=20f
XWON    yn_i   0      cparasitic c=20f

* DC paths for .op: summing nodes to VCMI, CMFB node to its transient level.
* The kit's gate leakage (tens of pA at a summing node) would move a node held
* through 100 GOhm by volts and .op then fails, so 100 MOhm is used. The
* corners it makes lie four to five decades below the loops' unity-gain
* frequencies.
RSPI    sinp_i dcp    100meg
RSNI    sinn_i dcn    100meg
BLCI    lc_i   0      v = (v(xp_i) + v(xn_i))/2 - levi
RLCI    lc_i   xotai.cmfb 100meg

* ---------------------------------------------------------------------------
* Q loop
* ---------------------------------------------------------------------------
XOTAQ   vddq 0 sinp_q sinn_q xp_q xn_q vcm vbp vbpc vbnc vbn p1 p1b p2 p2b ota

VTPQ    yp_q   xp_q   dc 0 ac 0
VTNQ    yn_q   xn_q   dc 0 ac 0
ITPQ    0      xp_q   dc 0 ac 0
ITNQ    0      xn_q   dc 0 ac 0

XCIPQ   yp_q   sinn_q units8
XCINQ   yn_q   sinp_q units8
XSWPQ   bp_q   vddq   sinp_q 0    sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XSWNQ   bn_q   vddq   sinn_q 0    sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XCBPQ   bp_q   vcm    units21
XCBNQ   bn_q   vcm    units21
XWOPQ   yp_q   0      cparasitic c=20f
XWONQ   yn_q   0      cparasitic c=20f

RSPQ    sinp_q dcp    100meg
RSNQ    sinn_q dcn    100meg
BLCQ    lc_q   0      v = (v(xp_q) + v(xn_q))/2 - levq
RLCQ    lc_q   xotaq.cmfb 100meg

* ---------------------------------------------------------------------------
* Sampling-phase loop
* ---------------------------------------------------------------------------
* In p1 the integrating capacitors alone close the loop, so the feedback factor
* is near one, and the output takes 32 units through its sampling switch. The
* branch switches are open. The sampling switch is held on with its gate at the
* level that its bootstrap gives, about vcm + 0.9 vdd.
XOTAS   vdds 0 sinp_s sinn_s xp_s xn_s vcm vbp vbpc vbnc vbn p1_s p1b_s p2_s p2b_s ota

VTPS    yp_s   xp_s   dc 0 ac 0
VTNS    yn_s   xn_s   dc 0 ac 0
ITPS    0      xp_s   dc 0 ac 0
ITNS    0      xn_s   dc 0 ac 0

XCIPS   yp_s   sinn_s units8
XCINS   yn_s   sinp_s units8
XSWPS   bp_s   0      sinp_s 0    sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XSWNS   bn_s   0      sinn_s 0    sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XCBPS   bp_s   vcm    units21
XCBNS   bn_s   vcm    units21
XWSPS   sinp_s 0      cparasitic c=4f
XWSNS   sinn_s 0      cparasitic c=4f
XWOPS   yp_s   0      cparasitic c=20f
XWONS   yn_s   0      cparasitic c=20f
VBOOST  vboost 0      {vcm + 0.9*vdd}
XSMPP   yp_s   vboost lp_s   0    sg13_lv_nmos w={wsample} l=0.13u ng=1 ad={0.3u*wsample} as={0.3u*wsample} pd={2*wsample+0.6u} ps={2*wsample+0.6u}
XSMPN   yn_s   vboost ln_s   0    sg13_lv_nmos w={wsample} l=0.13u ng=1 ad={0.3u*wsample} as={0.3u*wsample} pd={2*wsample+0.6u} ps={2*wsample+0.6u}
XCLPS   lp_s   vcm    units32
XCLNS   ln_s   vcm    units32
XWLPS   lp_s   0      cparasitic c=20f
XWLNS   ln_s   0      cparasitic c=20f

RSPS    sinp_s vcmi   100meg
RSNS    sinn_s vcmi   100meg
BLCS    lc_s   0      v = (v(xp_s) + v(xn_s))/2 - levs
RLCS    lc_s   xotas.cmfb 100meg

* ---------------------------------------------------------------------------
* Common-mode loop break at the CMFB node
* ---------------------------------------------------------------------------
* The CMFB loop closes inside the cell, so it is broken between the two sensing
* capacitors and the CMFB node. A test voltage vt in series there equals a
* current Y*vt into the CMFB node plus -Y*vt out of each output, with Y taken
* from a copy of one sensing capacitor. ICM* injects current at the same place.
VCMTI   cmti   0      dc 0 ac 0
XCCRI   cmti   cmri   cap_cmim w=3.5u l=3.5u
VCMRI   cmri   0      0
FCMI    0      xotai.cmfb VCMRI 0
FCPI    xp_i   0      VCMRI 0
FCNI    xn_i   0      VCMRI 0
ICMI    0      xotai.cmfb dc 0 ac 0
VCMTQ   cmtq   0      dc 0 ac 0
XCCRQ   cmtq   cmrq   cap_cmim w=3.5u l=3.5u
VCMRQ   cmrq   0      0
FCMQ    0      xotaq.cmfb VCMRQ 0
FCPQ    xp_q   0      VCMRQ 0
FCNQ    xn_q   0      VCMRQ 0
ICMQ    0      xotaq.cmfb dc 0 ac 0

* In p1 the transfer capacitors also join the outputs to the CMFB node, so the
* sampling-phase copy holds both capacitors of a side.
VCMTS   cmts   0      dc 0 ac 0
XCCRS1  cmts   cmrs   cap_cmim w=3.5u l=3.5u
XCCRS2  cmts   cmrs   cap_cmim w=3.5u l=3.5u
VCMRS   cmrs   0      0
FCMS    0      xotas.cmfb VCMRS 0
FCPS    xp_s   0      VCMRS 0
FCNS    xn_s   0      VCMRS 0
ICMS    0      xotas.cmfb dc 0 ac 0

* ---------------------------------------------------------------------------
* Tail headroom
* ---------------------------------------------------------------------------
* A copy of the I tail with its gate and drain voltages, driven by sources so
* it loads nothing, gives Vdsat by a device name that the netlist keeps.
BREPG   repg   0      v = v(vbp)
BREPD   repd   0      v = v(xotai.tail)
XREPT   repd   repg   vddr   vddr sg13_lv_pmos w=140u l=0.5u ng=14 ad=26.6p as=29.6p pd=145.32u ps=165.92u

.control
set noaskquit
* The boosted cascodes' operating point converges only with a looser reltol.
option reltol=1e-3

* CMFB capacitor level from eight cycles with the clocks on, read at the end of
* p2; it moves by less than 0.1 mV after that
tran 0.05n 264.5n
let nend = length(time) - 1
let lev_i = (v(xp_i)[nend] + v(xn_i)[nend])/2 - v(xotai.cmfb)[nend]
let lev_q = (v(xp_q)[nend] + v(xn_q)[nend])/2 - v(xotaq.cmfb)[nend]
let lev_s = (v(xp_s)[nend] + v(xn_s)[nend])/2 - v(xotas.cmfb)[nend]
alterparam levi = $&lev_i
alterparam levq = $&lev_q
alterparam levs = $&lev_s
set level = $&lev_i
reset
option reltol=1e-3

* ---------------------------------------------------------------------------
* Operating point in p2
* ---------------------------------------------------------------------------
op
let out_cm = (v(xp_i) + v(xn_i))/2
let headroom = 1000*(v(vddi) - v(xotai.tail) - @n.xrept.nsg13_lv_pmos[vdss])
let ota_current = -1e6*i(vddi)
let ota_power = ota_current*v(vddi)
let bias_power = -1e6*i(vddb)*v(vddb)
echo "tail_headroom_mv = $&headroom"
echo "out_cm_v = $&out_cm"
echo "vcmi_v = $&v(vcmi)"
echo "cmfb_level_v = $level"
echo "ota_current_ua = $&ota_current"
echo "ota_power_uw = $&ota_power"
echo "bias_power_uw = $&bias_power"

* ---------------------------------------------------------------------------
* Differential loop gain by double injection at the outputs
* ---------------------------------------------------------------------------
foreach loop i q s
  alter @vtp{$loop}[acmag] = 0.5
  alter @vtn{$loop}[acmag] = 0.5
  alter @vtn{$loop}[acphase] = 180
  ac dec 20 100 10g
  set vplot = $curplot
  alter @vtp{$loop}[acmag] = 0
  alter @vtn{$loop}[acmag] = 0
  alter @itp{$loop}[acmag] = 0.5
  alter @itn{$loop}[acmag] = 0.5
  alter @itn{$loop}[acphase] = 180
  ac dec 20 100 10g
  alter @itp{$loop}[acmag] = 0
  alter @itn{$loop}[acmag] = 0
  let tv = -({$vplot}.v(xp_$loop) - {$vplot}.v(xn_$loop))/({$vplot}.v(yp_$loop) - {$vplot}.v(yn_$loop))
  let ti = (1 + i(vtp$loop) - i(vtn$loop))/(i(vtn$loop) - i(vtp$loop))
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(t)
  let tph = 180/pi*ph(t)
  let tph = tph - 360*(tph gt 0)
  meas ac ugf_dm_{$loop} when tmag=1 fall=1
  meas ac ph_dm_{$loop} find tph when tmag=1 fall=1
  let pm = 180 + ph_dm_{$loop}
  set pm_$loop = $&pm
end

* ---------------------------------------------------------------------------
* Common-mode loop gain at the CMFB node
* ---------------------------------------------------------------------------
foreach loop i q s
  alter @fcmi[gain] = 0
  alter @fcpi[gain] = 0
  alter @fcni[gain] = 0
  alter @fcmq[gain] = 0
  alter @fcpq[gain] = 0
  alter @fcnq[gain] = 0
  alter @fcms[gain] = 0
  alter @fcps[gain] = 0
  alter @fcns[gain] = 0
  alter @fcm{$loop}[gain] = 2
  alter @fcp{$loop}[gain] = 1
  alter @fcn{$loop}[gain] = 1
  alter @vcmt{$loop}[acmag] = 1
  ac dec 20 100 10g
  set vplot = $curplot
  alter @vcmt{$loop}[acmag] = 0
  alter @icm{$loop}[acmag] = 1
  ac dec 20 100 10g
  alter @icm{$loop}[acmag] = 0
  let vn = {$vplot}.v(xota{$loop}.cmfb)
  let tv = -(vn - 1)/vn
  let ycc = {$vplot}.i(vcmr{$loop})
  let ix = ycc*(2*v(xota{$loop}.cmfb) - v(xp_$loop) - v(xn_$loop))
  let ti = ix/(1 - ix)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(t)
  let tph = 180/pi*ph(t)
  let tph = tph - 360*(tph gt 0)
  meas ac ugf_cm_{$loop} when tmag=1 fall=1
  meas ac ph_cm_{$loop} find tph when tmag=1 fall=1
  let pm = 180 + ph_cm_{$loop}
  set cmpm_$loop = $&pm
end

* ---------------------------------------------------------------------------
* Incremental DC gain over the output swing
* ---------------------------------------------------------------------------
* A coarse sweep of vdif finds where each differential output crosses +-0.36 V,
* and a fine sweep of 300 steps across that span gives the gain between
* neighbouring points, output step over the step at the input pins. Every step
* that reaches into +-0.3 V counts.
dc vdif -4m 4m 10u
let vod_i = v(xp_i) - v(xn_i)
let vod_q = v(xp_q) - v(xn_q)
meas dc low_i find vdif when vod_i=-0.36 cross=1
meas dc low_q find vdif when vod_q=-0.36 cross=1
meas dc high_i find vdif when vod_i=0.36 cross=1
meas dc high_q find vdif when vod_q=0.36 cross=1
let start = (low_i + low_q - abs(low_i - low_q))/2
let stop = (high_i + high_q + abs(high_i - high_q))/2
let step = (stop - start)/300
dc vdif $&start $&stop $&step

foreach loop i q
  let vo = v(xp_$loop) - v(xn_$loop)
  let vi = v(sinp_$loop) - v(sinn_$loop)
  let last = length(vo) - 1
  let prior = last - 1
  let lower = vo[0,$&prior]
  let upper = vo[1,$&last]
  let rise = upper - lower
  let incr = abs(rise/(vi[1,$&last] - vi[0,$&prior]))
  let bottom = (lower + upper - abs(upper - lower))/2
  let top = (lower + upper + abs(upper - lower))/2
  let inside = (top ge -0.3) & (bottom le 0.3)
  let across = (top ge 0) & (bottom le 0)
  let least = db(vecmin(incr*inside + 1e9*(1 - inside)))
  let zero = db(mean(incr*across)/mean(across))
  let reach_low = vecmin(bottom*inside + 9*(1 - inside))
  let reach_high = vecmax(top*inside - 9*(1 - inside))
  let widest = vecmax(abs(rise)*inside)
  set least_$loop = $&least
  set zero_$loop = $&zero
  set low_$loop = $&reach_low
  set high_$loop = $&reach_high
  set widest_$loop = $&widest
end

* ---------------------------------------------------------------------------
* Figures: the lower of the two loops
* ---------------------------------------------------------------------------
let a = $least_i
let b = $least_q
let gain_db = (a + b - abs(a - b))/2
let a = $zero_i
let b = $zero_q
let gain_zero_db = (a + b - abs(a - b))/2
let a = $low_i
let b = $low_q
let swing_low_v = (a + b + abs(a - b))/2
let a = $high_i
let b = $high_q
let swing_high_v = (a + b - abs(a - b))/2
let a = $widest_i
let b = $widest_q
let swing_step_v = (a + b + abs(a - b))/2
let a = $pm_i
let b = $pm_q
let pm_deg = (a + b - abs(a - b))/2
let a = $cmpm_i
let b = $cmpm_q
let cm_pm_deg = (a + b - abs(a - b))/2
echo "gain_db = $&gain_db"
echo "gain_zero_db = $&gain_zero_db"
echo "swing_low_v = $&swing_low_v"
echo "swing_high_v = $&swing_high_v"
echo "swing_step_v = $&swing_step_v"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "pm_sample_deg = $pm_s"
echo "cm_pm_sample_deg = $cmpm_s"
* one run only; batch mode would run the analysis a second time
quit
.endc

.end
