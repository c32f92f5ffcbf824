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
.param levi=0.28 levq=0.28
.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supplies, reference current and clocks
* ---------------------------------------------------------------------------
VDDI    vddi   0      {vdd}
VDDQ    vddq   0      {vdd}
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
RSPI    sinp_i vcmi   100meg
RSNI    sinn_i vcmi   100meg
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

RSPQ    sinp_q vcmi   100meg
RSNQ    sinn_q vcmi   100meg
BLCQ    lc_q   0      v = (v(xp_q) + v(xn_q))/2 - levq
RLCQ    lc_q   xotaq.cmfb 100meg

* ---------------------------------------------------------------------------
* Common-mode loop break at the CMFB node
* ---------------------------------------------------------------------------
* The CMFB loop closes inside the cell, so it is broken between the two sensing
* capacitors and the CMFB node. A test voltage vt in series there equals a
* current Y*vt into the CMFB node plus -Y*vt out of each output, with Y taken
* from a copy of one sensing capacitor. ICM* injects current at the same place.
VCMT    cmt    0      dc 0 ac 0
XCCR    cmt    cmr    cap_cmim w=3.5u l=3.5u
VCMR    cmr    0      0
FCMI    0      xotai.cmfb VCMR 0
FCPI    xp_i   0      VCMR 0
FCNI    xn_i   0      VCMR 0
ICMI    0      xotai.cmfb dc 0 ac 0
FCMQ    0      xotaq.cmfb VCMR 0
FCPQ    xp_q   0      VCMR 0
FCNQ    xn_q   0      VCMR 0
ICMQ    0      xotaq.cmfb dc 0 ac 0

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

* CMFB capacitor level from a run with the clocks on, read at the end of p2
tran 0.05n 514.5n
let nend = length(time) - 1
let lev_i = (v(xp_i)[nend] + v(xn_i)[nend])/2 - v(xotai.cmfb)[nend]
let lev_q = (v(xp_q)[nend] + v(xn_q)[nend])/2 - v(xotaq.cmfb)[nend]
alterparam levi = $&lev_i
alterparam levq = $&lev_q
set level = $&lev_i
reset
option reltol=1e-3

* ---------------------------------------------------------------------------
* Operating point in p2
* ---------------------------------------------------------------------------
op
let out_cm = (v(xp_i) + v(xn_i))/2
let headroom = 1000*(v(vddi) - v(xotai.tail) - @n.xrept.nsg13_lv_pmos[vdss])
let ota_power = -1e6*i(vddi)*v(vddi)
let bias_power = -1e6*i(vddb)*v(vddb)
echo "tail_headroom_mv = $&headroom"
echo "out_cm_v = $&out_cm"
echo "vcmi_v = $&v(vcmi)"
echo "cmfb_level_v = $level"
echo "ota_power_uw = $&ota_power"
echo "bias_power_uw = $&bias_power"

* ---------------------------------------------------------------------------
* Differential loop gain by double injection at the outputs
* ---------------------------------------------------------------------------
* gain_db is the OTA's own differential gain read in place, output over input
* at its pins at 100 Hz, from the voltage-injection run.
foreach loop i q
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
  let amp = ({$vplot}.v(xp_$loop) - {$vplot}.v(xn_$loop))/({$vplot}.v(sinp_$loop) - {$vplot}.v(sinn_$loop))
  let gain = db(amp)[0]
  let pm = 180 + ph_dm_{$loop}
  set gain_$loop = $&gain
  set pm_$loop = $&pm
end

* ---------------------------------------------------------------------------
* Common-mode loop gain at the CMFB node
* ---------------------------------------------------------------------------
foreach loop i q
  alter @fcmi[gain] = 0
  alter @fcpi[gain] = 0
  alter @fcni[gain] = 0
  alter @fcmq[gain] = 0
  alter @fcpq[gain] = 0
  alter @fcnq[gain] = 0
  alter @fcm{$loop}[gain] = 2
  alter @fcp{$loop}[gain] = 1
  alter @fcn{$loop}[gain] = 1
  alter @vcmt[acmag] = 1
  ac dec 20 100 10g
  set vplot = $curplot
  alter @vcmt[acmag] = 0
  alter @icm{$loop}[acmag] = 1
  ac dec 20 100 10g
  alter @icm{$loop}[acmag] = 0
  let vn = {$vplot}.v(xota{$loop}.cmfb)
  let tv = -(vn - 1)/vn
  let ycc = {$vplot}.i(vcmr)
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
* Figures: the lower of the two loops
* ---------------------------------------------------------------------------
let a = $gain_i
let b = $gain_q
let gain_db = (a + b - abs(a - b))/2
let a = $pm_i
let b = $pm_q
let pm_deg = (a + b - abs(a - b))/2
let a = $cmpm_i
let b = $cmpm_q
let cm_pm_deg = (a + b - abs(a - b))/2
echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
* one run only; batch mode would run the analysis a second time
quit
.endc

.end
