OTA gain and loop margins of the first complex integrator in place
* ---------------------------------------------------------------------------
* ota.sp  OTA gain and loop margins in the first complex integrator
* ---------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/bootsw.sp
.include ../cells/bootvcm.sp
.include ../cells/ota.sp
.include ../cells/bias.sp
.include ../cells/cint1.sp

.param vdd=1.2 vcm=0.6 vrefp=0.9 vrefn=0.3
* sample=0 freezes the phases in p2 at time zero, sample=1 in p1
.param sample=0
* Levels that the transient reaches, held at DC through 100 MOhm: the CMFB
* capacitor voltage (output common mode less CMFB node) of each OTA and the
* boosted gates of the switches that are on in the frozen phase
.param levi=0.23 levq=0.23 gvcm=1.68 gxip=0 gxin=0 gxqp=0 gxqn=0
.param gwip=0 gwin=0 gwqp=0 gwqn=0
.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supplies, bias and phases
* ---------------------------------------------------------------------------
VDDA    vdda   0      {vdd}
VDDB    vddb   0      {vdd}
VVCM    vcm    0      {vcm}
IREF    vddb   ibias  10u
RREF    vddb   ibias  10meg
XBIAS   vddb   0      ibias  vcmi   vbp    vbpc   vbnc   vbn    bias

* p2 is high at time zero; each delayed phase opens 0.2 ns after its phase
VP1     p1     0      pulse({sample*vdd}     {(1-sample)*vdd} 15.5n 0.15n 0.15n 14.8n  31.25n)
VP1B    p1b    0      pulse({(1-sample)*vdd} {sample*vdd}     15.5n 0.15n 0.15n 14.8n  31.25n)
VP1D    p1d    0      pulse({sample*vdd}     {(1-sample)*vdd} 15.5n 0.15n 0.15n 15.0n  31.25n)
VP1DB   p1db   0      pulse({(1-sample)*vdd} {sample*vdd}     15.5n 0.15n 0.15n 15.0n  31.25n)
VP2     p2     0      pulse({(1-sample)*vdd} {sample*vdd}     15n   0.15n 0.15n 15.65n 31.25n)
VP2B    p2b    0      pulse({sample*vdd}     {(1-sample)*vdd} 15n   0.15n 0.15n 15.65n 31.25n)
VP2D    p2d    0      pulse({(1-sample)*vdd} {sample*vdd}     15.2n 0.15n 0.15n 15.45n 31.25n)
VP2DB   p2db   0      pulse({sample*vdd}     {(1-sample)*vdd} 15.2n 0.15n 0.15n 15.45n 31.25n)

* ---------------------------------------------------------------------------
* First complex integrator with its next-stage load
* ---------------------------------------------------------------------------
XDUT    vdda   0      vcm    vcmi   vbp    vbpc   vbnc   vbn
+ p1 p1b p1d p1db p2 p2b p2d p2db
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ w1ip w1in w1qp w1qn sw1ip sw1in sw1qp sw1qn cint1

* cint2 input and both quantizer networks, as in the ratio bench
XLIP1   sw1ip  vcmi   cap_cmim w=5u l=10u
XLIN1   sw1in  vcmi   cap_cmim w=5u l=10u
XLQP1   sw1qp  vcmi   cap_cmim w=5u l=10u
XLQN1   sw1qn  vcmi   cap_cmim w=5u l=10u
XLIP2   sw1ip  0      cap_cmim w=5u l=70u
XLIN2   sw1in  0      cap_cmim w=5u l=70u
XLQP2   sw1qp  0      cap_cmim w=5u l=70u
XLQN2   sw1qn  0      cap_cmim w=5u l=70u

* ---------------------------------------------------------------------------
* DC paths for .op
* ---------------------------------------------------------------------------
* Each summing node and CMFB node touches only capacitors and gates, and a
* bootstrapped gate holds its charge only while its phase runs. The kit's gate
* leakage would move a node held through 100 GOhm by volts, so 100 MOhm is used;
* the corners it makes lie four to five decades below the loops' unity-gain
* frequencies. VDIF splits an input offset between the two sides for the gain
* sweep and is zero otherwise.
VDIF    vdif   0      dc 0
EDCP    dcp    vcmi   vdif   0    0.5
EDCN    dcn    vcmi   vdif   0    -0.5
RSIP    xdut.sip dcn  100meg
RSIN    xdut.sin dcp  100meg
RSQP    xdut.sqp dcn  100meg
RSQN    xdut.sqn dcp  100meg

BLCI    lci    0      v = (v(w1ip) + v(w1in))/2 - levi
BLCQ    lcq    0      v = (v(w1qp) + v(w1qn))/2 - levq
RLCI    lci    xdut.xotai.cmfb 100meg
RLCQ    lcq    xdut.xotaq.cmfb 100meg

VHV     hv     0      {gvcm}
VHXIP   hxip   0      {gxip}
VHXIN   hxin   0      {gxin}
VHXQP   hxqp   0      {gxqp}
VHXQN   hxqn   0      {gxqn}
VHWIP   hwip   0      {gwip}
VHWIN   hwin   0      {gwin}
VHWQP   hwqp   0      {gwqp}
VHWQN   hwqn   0      {gwqn}
RHV     hv     xdut.p2dv  100meg
RHXIP   hxip   xdut.gxip  100meg
RHXIN   hxin   xdut.gxin  100meg
RHXQP   hxqp   xdut.gxqp  100meg
RHXQN   hxqn   xdut.gxqn  100meg
RHWIP   hwip   xdut.gw1ip 100meg
RHWIN   hwin   xdut.gw1in 100meg
RHWQP   hwqp   xdut.gw1qp 100meg
RHWQN   hwqn   xdut.gw1qn 100meg

* ---------------------------------------------------------------------------
* Differential test currents
* ---------------------------------------------------------------------------
* The OTA's transfer is read with a current into its summing nodes (output over
* input), the network's with a current into its outputs (summing node over
* output), and the loop gain is their product.
ISIP    0 xdut.sip   dc 0 ac 0
ISIN    0 xdut.sin   dc 0 ac 0
ISQP    0 xdut.sqp   dc 0 ac 0
ISQN    0 xdut.sqn   dc 0 ac 0
IOIP    0 w1ip       dc 0 ac 0
IOIN    0 w1in       dc 0 ac 0
IOQP    0 w1qp       dc 0 ac 0
IOQN    0 w1qn       dc 0 ac 0

* ---------------------------------------------------------------------------
* Common-mode loop break at the CMFB node
* ---------------------------------------------------------------------------
* The CMFB loop closes inside the cell, so it is broken between the sensing
* capacitors and the CMFB node. A test voltage vt in series there equals a
* current Y*vt into the CMFB node plus -Y*vt out of each output, with Y taken
* from a copy of one sensing capacitor (two in p1, when the transfer capacitors
* join). ICM* injects current at the same place.
.subckt cmbreak cmfb outp outn cap=1
VCMT    cmt    0      dc 0 ac 0
XCCR1   cmt    cmr    cap_cmim w=3.5u l=3.5u
XCCR2   cmt    cmc    cap_cmim w=3.5u l=3.5u
RCCR2   cmc    cmr    {1 + 1e12*(2 - cap)}
VCMR    cmr    0      0
FCM     0      cmfb   VCMR 0
FCP     outp   0      VCMR 0
FCN     outn   0      VCMR 0
ICM     0      cmfb   dc 0 ac 0
.ends cmbreak
XCBI    xdut.xotai.cmfb w1ip w1in cmbreak cap={1 + sample}
XCBQ    xdut.xotaq.cmfb w1qp w1qn cmbreak cap={1 + sample}

.control
set noaskquit
* The boosted cascodes' operating point converges only with a looser reltol.
option reltol=1e-3

* ---------------------------------------------------------------------------
* Levels from eight cycles with the phases running
* ---------------------------------------------------------------------------
* The p2 levels are read at the end of the last p2, the p1 levels at the end of
* the p1 before; they move by less than 0.1 mV after that.
tran 0.05n 264.5n
meas tran p2_ip find v(w1ip) at=264.4n
meas tran p2_in find v(w1in) at=264.4n
meas tran p2_qp find v(w1qp) at=264.4n
meas tran p2_qn find v(w1qn) at=264.4n
meas tran p2_ci find v(xdut.xotai.cmfb) at=264.4n
meas tran p2_cq find v(xdut.xotaq.cmfb) at=264.4n
meas tran p2_gv find v(xdut.p2dv) at=264.4n
meas tran p1_ip find v(w1ip) at=248.9n
meas tran p1_in find v(w1in) at=248.9n
meas tran p1_qp find v(w1qp) at=248.9n
meas tran p1_qn find v(w1qn) at=248.9n
meas tran p1_ci find v(xdut.xotai.cmfb) at=248.9n
meas tran p1_cq find v(xdut.xotaq.cmfb) at=248.9n
meas tran p1_xip find v(xdut.gxip) at=248.9n
meas tran p1_xin find v(xdut.gxin) at=248.9n
meas tran p1_xqp find v(xdut.gxqp) at=248.9n
meas tran p1_xqn find v(xdut.gxqn) at=248.9n
meas tran p1_wip find v(xdut.gw1ip) at=248.9n
meas tran p1_win find v(xdut.gw1in) at=248.9n
meas tran p1_wqp find v(xdut.gw1qp) at=248.9n
meas tran p1_wqn find v(xdut.gw1qn) at=248.9n
let lev2i = (p2_ip + p2_in)/2 - p2_ci
let lev2q = (p2_qp + p2_qn)/2 - p2_cq
let lev1i = (p1_ip + p1_in)/2 - p1_ci
let lev1q = (p1_qp + p1_qn)/2 - p1_cq
set level = $&lev2i
set boost = $&p1_wip
set l2i = $&lev2i
set l2q = $&lev2q
set l1i = $&lev1i
set l1q = $&lev1q
set g2v = $&p2_gv
set g1xip = $&p1_xip
set g1xin = $&p1_xin
set g1xqp = $&p1_xqp
set g1xqn = $&p1_xqn
set g1wip = $&p1_wip
set g1win = $&p1_win
set g1wqp = $&p1_wqp
set g1wqn = $&p1_wqn

foreach state 2 1
  * ---------------------------------------------------------------------------
  * Frozen phase: levels and holds of this phase
  * ---------------------------------------------------------------------------
  if $state = 2
    alterparam sample = 0
    alterparam levi = $l2i
    alterparam levq = $l2q
    alterparam gvcm = $g2v
  else
    alterparam sample = 1
    alterparam levi = $l1i
    alterparam levq = $l1q
    alterparam gvcm = 0
    alterparam gxip = $g1xip
    alterparam gxin = $g1xin
    alterparam gxqp = $g1xqp
    alterparam gxqn = $g1xqn
    alterparam gwip = $g1wip
    alterparam gwin = $g1win
    alterparam gwqp = $g1wqp
    alterparam gwqn = $g1wqn
  end
  reset
  option reltol=1e-3

  if $state = 2
    op
    let out_cm = (v(w1ip) + v(w1in))/2
    let sum_cm = (v(xdut.sip) + v(xdut.sin))/2
    let cint1_current = -1e6*i(vdda)
    echo "out_cm_v = $&out_cm"
    echo "sum_cm_v = $&sum_cm"
    echo "vcmi_v = $&v(vcmi)"
    echo "cmfb_level_v = $level"
    echo "boosted_gate_v = $boost"
    echo "cint1_current_ua = $&cint1_current"
  end

  * ---------------------------------------------------------------------------
  * Differential loop gain: OTA transfer times network transfer
  * ---------------------------------------------------------------------------
  foreach sd i q
    set sp = xdut.s{$sd}p
    set sn = xdut.s{$sd}n
    set op = w1{$sd}p
    set on = w1{$sd}n
    alter @is{$sd}p[acmag] = 1
    alter @is{$sd}n[acmag] = 1
    alter @is{$sd}n[acphase] = 180
    ac dec 10 1e4 3g
    set aplot = $curplot
    alter @is{$sd}p[acmag] = 0
    alter @is{$sd}n[acmag] = 0
    alter @io{$sd}p[acmag] = 1
    alter @io{$sd}n[acmag] = 1
    alter @io{$sd}n[acphase] = 180
    ac dec 10 1e4 3g
    alter @io{$sd}p[acmag] = 0
    alter @io{$sd}n[acmag] = 0
    let ota = ({$aplot}.v($op) - {$aplot}.v($on))/({$aplot}.v($sp) - {$aplot}.v($sn))
    let net = (v($sp) - v($sn))/(v($op) - v($on))
    let t = -ota*net
    let tmag = mag(t)
    let tph = 180/pi*ph(t)
    let tph = tph - 360*(tph gt 0)
    let netmag = mag(net)
    meas ac ugf_dm when tmag=1 fall=1
    meas ac ph_dm find tph when tmag=1 fall=1
    meas ac beta find netmag at=1e6
    let pm = 180 + ph_dm
    set pm{$state}_{$sd} = $&pm
    set beta{$state}_{$sd} = $&beta
  end

  * ---------------------------------------------------------------------------
  * Common-mode loop gain at the CMFB node
  * ---------------------------------------------------------------------------
  foreach sd i q
    * literal names, so that they follow the netlist's names
    strcmp other $sd "i"
    if $other = 0
      set cf = xdut.xotai.cmfb
    else
      set cf = xdut.xotaq.cmfb
    end
    set op = w1{$sd}p
    set on = w1{$sd}n
    alter @f.xcb{$sd}.fcm[gain] = 2
    alter @f.xcb{$sd}.fcp[gain] = 1
    alter @f.xcb{$sd}.fcn[gain] = 1
    alter @v.xcb{$sd}.vcmt[acmag] = 1
    ac dec 10 1e4 3g
    set vplot = $curplot
    alter @v.xcb{$sd}.vcmt[acmag] = 0
    alter @i.xcb{$sd}.icm[acmag] = 1
    ac dec 10 1e4 3g
    alter @i.xcb{$sd}.icm[acmag] = 0
    alter @f.xcb{$sd}.fcm[gain] = 0
    alter @f.xcb{$sd}.fcp[gain] = 0
    alter @f.xcb{$sd}.fcn[gain] = 0
    let vn = {$vplot}.v($cf)
    let tv = -(vn - 1)/vn
    let ycc = {$vplot}.i(v.xcb{$sd}.vcmr)
    let ix = ycc*(2*v($cf) - v($op) - v($on))
    let ti = ix/(1 - ix)
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tmag = mag(t)
    let tph = 180/pi*ph(t)
    let tph = tph - 360*(tph gt 0)
    meas ac ugf_cm when tmag=1 fall=1
    meas ac ph_cm find tph when tmag=1 fall=1
    let pm = 180 + ph_cm
    set cmpm{$state}_{$sd} = $&pm
  end

  if $state = 2
    * ---------------------------------------------------------------------------
    * Incremental DC gain over the output swing, integrating phase
    * ---------------------------------------------------------------------------
    * A coarse sweep of vdif finds where each differential output crosses
    * +-0.36 V, and a fine sweep of 300 steps across that span gives the gain
    * between neighbouring points, output step over the step at the summing
    * nodes. Every step that reaches into +-0.3 V counts.
    dc vdif -4m 4m 50u
    let vod_i = v(w1ip) - v(w1in)
    let vod_q = v(w1qp) - v(w1qn)
    meas dc low_i find vdif when vod_i=-0.36 cross=1
    meas dc low_q find vdif when vod_q=-0.36 cross=1
    meas dc high_i find vdif when vod_i=0.36 cross=1
    meas dc high_q find vdif when vod_q=0.36 cross=1
    let start = (low_i + low_q - abs(low_i - low_q))/2
    let stop = (high_i + high_q + abs(high_i - high_q))/2
    let step = (stop - start)/300
    dc vdif $&start $&stop $&step
    foreach sd i q
      let vo = v(w1{$sd}p) - v(w1{$sd}n)
      let vi = v(xdut.s{$sd}n) - v(xdut.s{$sd}p)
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
      set least_$sd = $&least
      set zero_$sd = $&zero
      set low_$sd = $&reach_low
      set high_$sd = $&reach_high
      set widest_$sd = $&widest
    end
  end
end

* ---------------------------------------------------------------------------
* Figures: the lower of the two OTAs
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
let a = $pm2_i
let b = $pm2_q
let pm_deg = (a + b - abs(a - b))/2
let a = $cmpm2_i
let b = $cmpm2_q
let cm_pm_deg = (a + b - abs(a - b))/2
let a = $pm1_i
let b = $pm1_q
let pm_sample_deg = (a + b - abs(a - b))/2
let a = $cmpm1_i
let b = $cmpm1_q
let cm_pm_sample_deg = (a + b - abs(a - b))/2
echo "gain_db = $&gain_db"
echo "gain_zero_db = $&gain_zero_db"
echo "swing_low_v = $&swing_low_v"
echo "swing_high_v = $&swing_high_v"
echo "swing_step_v = $&swing_step_v"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "pm_sample_deg = $&pm_sample_deg"
echo "cm_pm_sample_deg = $&cm_pm_sample_deg"
echo "feedback = $beta2_i"
echo "feedback_sample = $beta1_i"
* one run only; batch mode would run the analysis a second time
quit
.endc

.end
