switch testbench
* ---------------------------------------------------------------------------
* switch.sp  on-resistance and voltage stress of the mid-rail switches
* ---------------------------------------------------------------------------

.param vdd=1.2 vddd=1.2 vcm=0.6
.param period=31.25n delay=2n

* ---------------------------------------------------------------------------
* Supplies and clock
* ---------------------------------------------------------------------------
VVDDA   VDDA 0 {vdd}
VVDDD   VDDD 0 {vddd}
VVCM    VCM 0 {vcm}
VCLK    CLKS 0 pulse(0 {vddd} {delay} 0.2n 0.2n {period/2 - 0.2n} {period})
RCLK    CLKS CLK 100

XCLK    VDDD 0 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB CKC clkgen

* ---------------------------------------------------------------------------
* Phase loads of the whole modulator
* ---------------------------------------------------------------------------
* The bootstraps on P1D, P1DB, P2D and P2DB are real instances: the ones under
* test below plus the spares here, 16 bootsw and 4 bootvcm in all. The other
* gates on every phase (OTA and reset switches, DAC, threshold switches,
* comparator clocks) are lumped into one NMOS or PMOS gate load per phase of
* the summed width, source and drain on the rail, and the wiring is the cparasitic
* estimate of the top level.

* spare bootstraps, three of cint1 and cint2, one of the quantizers
XSPARE1  VDDA 0 P1D P1DB VCM G_SPARE1 bootsw
XSPARE2  VDDA 0 P1D P1DB VCM G_SPARE2 bootsw
XSPARE3  VDDA 0 P1D P1DB VCM G_SPARE3 bootsw
XSPARE4  VDDD 0 P1D P1DB VCM G_SPARE4 bootsw
* The drawn bootstraps carry no wire loads or well. Their loads sit beside
* them, on the inner plates by hierarchical name, as the stress at the rising
* edge depends on the capacitance of BOT.
XWTSPARE1  XSPARE1.TOP 0 cparasitic c=6f
XWBSPARE1  XSPARE1.BOT 0 cparasitic c=8f
XWGSPARE1  G_SPARE1 0 cparasitic c=4f
XWISPARE1  XSPARE1.BOT VDDA cparasitic c=15f
XWTSPARE2  XSPARE2.TOP 0 cparasitic c=6f
XWBSPARE2  XSPARE2.BOT 0 cparasitic c=8f
XWGSPARE2  G_SPARE2 0 cparasitic c=4f
XWISPARE2  XSPARE2.BOT VDDA cparasitic c=15f
XWTSPARE3  XSPARE3.TOP 0 cparasitic c=6f
XWBSPARE3  XSPARE3.BOT 0 cparasitic c=8f
XWGSPARE3  G_SPARE3 0 cparasitic c=4f
XWISPARE3  XSPARE3.BOT VDDA cparasitic c=15f
XWTSPARE4  XSPARE4.TOP 0 cparasitic c=6f
XWBSPARE4  XSPARE4.BOT 0 cparasitic c=8f
XWGSPARE4  G_SPARE4 0 cparasitic c=4f
XWISPARE4  XSPARE4.BOT VDDD cparasitic c=15f
XMSPARE1 VCM G_SPARE1 VCM 0 sg13_lv_nmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u
XMSPARE2 VCM G_SPARE2 VCM 0 sg13_lv_nmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u
XMSPARE3 VCM G_SPARE3 VCM 0 sg13_lv_nmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u
XMSPARE4 VCM G_SPARE4 VCM 0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* spare plate-return drivers, cint2 and the second quantizer
XSPARE5  VDDA 0 P2D P2DB VCM PH_SPARE5 bootvcm
XSPARE6  VDDD 0 P2D P2DB VCM PH_SPARE6 bootvcm
XWTSPARE5  XSPARE5.TOP 0 cparasitic c=12f
XWBSPARE5  XSPARE5.BOT 0 cparasitic c=15f
XWPSPARE5  PH_SPARE5 0 cparasitic c=15f
XWISPARE5  XSPARE5.BOT VDDA cparasitic c=25f
XWTSPARE6  XSPARE6.TOP 0 cparasitic c=12f
XWBSPARE6  XSPARE6.BOT 0 cparasitic c=15f
XWPSPARE6  PH_SPARE6 0 cparasitic c=15f
XWISPARE6  XSPARE6.BOT VDDD cparasitic c=25f
XMSPARE5 VCM PH_SPARE5 VCM 0 sg13_lv_nmos w=24u l=0.13u ng=4 ad=5.4p as=7.2p pd=30.6u ps=40.8u
XMSPARE6 VCM PH_SPARE6 VCM 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.6p as=4.8p pd=20.4u ps=27.2u

* other gates, summed over cint1, cint2, four OTAs, two quantizers and the DAC
XGP1     0 P1 0 0 sg13_lv_nmos w=32u l=0.13u ng=8 ad=7.2p as=9.6p pd=40.8u ps=54.4u
XGP1B    VDDD P1B VDDD VDDD sg13_lv_pmos w=6.4u l=0.13u ng=2 ad=1.4p as=2.9p pd=7.9u ps=15.8u
XGP2     0 P2 0 0 sg13_lv_nmos w=40u l=0.13u ng=10 ad=9p as=12p pd=51u ps=68u
XGP2B    VDDD P2B VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.8p as=3.6p pd=9.8u ps=19.6u
XGP1DN   0 P1D 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XGP1DBP  VDDD P1DB VDDD VDDD sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XGP2DN   0 P2D 0 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.6p as=4.8p pd=20.4u ps=27.2u
XGP2DP   VDDD P2D VDDD VDDD sg13_lv_pmos w=40u l=0.13u ng=4 ad=9p as=12p pd=51u ps=68u
XGP2DBN  0 P2DB 0 0 sg13_lv_nmos w=40u l=0.13u ng=10 ad=9p as=12p pd=51u ps=68u
XGP2DBP  VDDD P2DB VDDD VDDD sg13_lv_pmos w=32u l=0.13u ng=8 ad=7.2p as=9.6p pd=40.8u ps=54.4u
XGCKCN   0 CKC 0 0 sg13_lv_nmos w=24u l=0.13u ng=4 ad=5.4p as=7.2p pd=30.6u ps=40.8u
XGCKCP   VDDD CKC VDDD VDDD sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.6p as=4.8p pd=20.4u ps=27.2u

* wiring
XWP1     P1 0 cparasitic c=60f
XWP1B    P1B 0 cparasitic c=40f
XWP1D    P1D 0 cparasitic c=80f
XWP1DB   P1DB 0 cparasitic c=80f
XWP2     P2 0 cparasitic c=60f
XWP2B    P2B 0 cparasitic c=40f
XWP2D    P2D 0 cparasitic c=80f
XWP2DB   P2DB 0 cparasitic c=80f
XWCKC    CKC 0 cparasitic c=30f

* ---------------------------------------------------------------------------
* Plate presets and test current
* ---------------------------------------------------------------------------
* Bench-only switches preset every plate while its own switch is off: input and
* output plates during P2D, where the DAC or a plate return drives them, and the
* returned plates during P1D. Their 1 kOhm is near the DAC's switches, so a
* plate edge couples no harder into an off gate than in the modulator. A 20 uA
* step into the plate, late in the second on phase, gives the on-resistance.
.model preset sw vt={vddd/2} vh=0.1 ron=1k roff=1e12
.param ton1={delay + period + 9n} toff1={ton1 + 4n}
.param ton2={ton1 + period/2} toff2={ton2 + 4n}
.param wtest=20u

* one bootstrapped switch with its plate
.subckt sampler SUPPLY CK CKB PRESET IN G OUT LEVEL w=4u c=80f
XBOOT    SUPPLY 0 CK CKB IN G bootsw
XWTBOOT   XBOOT.TOP 0 cparasitic c=6f
XWBBOOT   XBOOT.BOT 0 cparasitic c=8f
XWGBOOT   G 0 cparasitic c=4f
XWIBOOT   XBOOT.BOT SUPPLY cparasitic c=15f
XMAIN    IN G OUT 0 sg13_lv_nmos w={w} l=0.13u ad={0.3u*w} as={0.3u*w} pd={2*w+0.6u} ps={2*w+0.6u}
CLOAD    OUT 0 {c}
SPRESET  OUT LEVEL PRESET 0 preset
ITEST    0 OUT pwl(0 0 {ton1} 0 {ton1 + 50p} {wtest} {toff1} {wtest} {toff1 + 50p} 0)
.ends sampler

* ---------------------------------------------------------------------------
* Signal-tracking switches at VCM - 0.3 V, VCM and VCM + 0.3 V
* ---------------------------------------------------------------------------
VLO      LO 0 {vcm - 0.3}
VMID     MID 0 {vcm}
VHI      HI 0 {vcm + 0.3}

* input sampling of cint1, two halves of 2 units each, plates at a DAC reference
XINP_LO   VDDA P1D P1DB P2D LO  G_INP_LO  OUT_INP_LO  HI sampler w=4u c=80f
XINP_MID  VDDA P1D P1DB P2D MID G_INP_MID OUT_INP_MID LO sampler w=4u c=80f
XINP_HI   VDDA P1D P1DB P2D HI  G_INP_HI  OUT_INP_HI  LO sampler w=4u c=80f
XINPB_LO  LO  G_INP_LO  OUTB_INP_LO  0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XINPB_MID MID G_INP_MID OUTB_INP_MID 0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XINPB_HI  HI  G_INP_HI  OUTB_INP_HI  0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
CINPB_LO  OUTB_INP_LO  0 80f
CINPB_MID OUTB_INP_MID 0 80f
CINPB_HI  OUTB_INP_HI  0 80f
SINPB_LO  OUTB_INP_LO  HI P2D 0 preset
SINPB_MID OUTB_INP_MID HI P2D 0 preset
SINPB_HI  OUTB_INP_HI  LO P2D 0 preset

* output sampling of W1, 32 units, plates returned to VCM
XOUT1_LO  VDDA P1D P1DB P2D LO  G_OUT1_LO  OUT_OUT1_LO  VCM sampler w=8u c=1.2p
XOUT1_MID VDDA P1D P1DB P2D MID G_OUT1_MID OUT_OUT1_MID VCM sampler w=8u c=1.2p
XOUT1_HI  VDDA P1D P1DB P2D HI  G_OUT1_HI  OUT_OUT1_HI  VCM sampler w=8u c=1.2p

* output sampling of W2, 24 units, plates returned to VCM
XOUT2_LO  VDDA P1D P1DB P2D LO  G_OUT2_LO  OUT_OUT2_LO  VCM sampler w=6u c=0.9p
XOUT2_MID VDDA P1D P1DB P2D MID G_OUT2_MID OUT_OUT2_MID VCM sampler w=6u c=0.9p
XOUT2_HI  VDDA P1D P1DB P2D HI  G_OUT2_HI  OUT_OUT2_HI  VCM sampler w=6u c=0.9p

* quantizer input sampling from VDDD, 4 units, plates returned to VCM
XQIN_LO   VDDD P1D P1DB P2D LO  G_QIN_LO  OUT_QIN_LO  VCM sampler w=4u c=155f
XQIN_MID  VDDD P1D P1DB P2D MID G_QIN_MID OUT_QIN_MID VCM sampler w=4u c=155f
XQIN_HI   VDDD P1D P1DB P2D HI  G_QIN_HI  OUT_QIN_HI  VCM sampler w=4u c=155f

* ---------------------------------------------------------------------------
* Plate returns, four switches on one boosted phase each
* ---------------------------------------------------------------------------
* The first two hold their plates at VCM - 0.3 V and VCM + 0.3 V and give the
* chord resistance for that step, so they stay out of the stress figures. The
* other two return plates that were sampled at either end of the range.

* W1 and W2 plates, 32 units
XRET      VDDA 0 P2D P2DB VCM PH_RET bootvcm
XWTRET     XRET.TOP 0 cparasitic c=12f
XWBRET     XRET.BOT 0 cparasitic c=15f
XWPRET     PH_RET 0 cparasitic c=15f
XWIRET     XRET.BOT VDDA cparasitic c=25f
VRET_LO   END_RET_LO 0 {vcm - 0.3}
VRET_HI   END_RET_HI 0 {vcm + 0.3}
XMRET_LO  END_RET_LO PH_RET VCM 0 sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u
XMRET_HI  END_RET_HI PH_RET VCM 0 sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u
XMRET_0   PLATE_RET_0 PH_RET VCM 0 sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u
XMRET_1   PLATE_RET_1 PH_RET VCM 0 sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u
CRET_0    PLATE_RET_0 0 1.2p
CRET_1    PLATE_RET_1 0 1.2p
SRET_0    PLATE_RET_0 LO P1D 0 preset
SRET_1    PLATE_RET_1 HI P1D 0 preset
IRET      0 PLATE_RET_0 pwl(0 0 {ton2} 0 {ton2 + 50p} {wtest} {toff2} {wtest} {toff2 + 50p} 0)

* quantizer X and threshold plates from VDDD, 4 units
XQRET     VDDD 0 P2D P2DB VCM PH_QRET bootvcm
XWTQRET    XQRET.TOP 0 cparasitic c=12f
XWBQRET    XQRET.BOT 0 cparasitic c=15f
XWPQRET    PH_QRET 0 cparasitic c=15f
XWIQRET    XQRET.BOT VDDD cparasitic c=25f
VQRET_LO  END_QRET_LO 0 {vcm - 0.3}
VQRET_HI  END_QRET_HI 0 {vcm + 0.3}
XMQRET_LO END_QRET_LO PH_QRET VCM 0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XMQRET_HI END_QRET_HI PH_QRET VCM 0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XMQRET_0  PLATE_QRET_0 PH_QRET VCM 0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XMQRET_1  PLATE_QRET_1 PH_QRET VCM 0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
CQRET_0   PLATE_QRET_0 0 155f
CQRET_1   PLATE_QRET_1 0 155f
SQRET_0   PLATE_QRET_0 LO P1D 0 preset
SQRET_1   PLATE_QRET_1 HI P1D 0 preset
IQRET     0 PLATE_QRET_0 pwl(0 0 {ton2} 0 {ton2 + 50p} {wtest} {toff2} {wtest} {toff2 + 50p} 0)

.csparam vdd    = {vdd}
.csparam period = {period}
.csparam delay  = {delay}
.csparam ton1   = {ton1}
.csparam toff1  = {toff1}
.csparam ton2   = {ton2}
.csparam toff2  = {toff2}
.csparam wtest  = {wtest}
* A step limit of 7 ps keeps the ss runs from stalling on a clock edge.
.tran 10p {delay + 3*period - 1n} 0 7p

.control
run

* ---------------------------------------------------------------------------
* Common
* ---------------------------------------------------------------------------
* Stress is the largest voltage between any two terminals over the whole run,
* edges included. The main switch's gate-to-bulk is left out while its channel
* is formed, taken as the gate at least vformed above the lower channel
* terminal, and its largest value is printed apart as vgb_TYPE_v. From there on
* the surface follows the channel and the oxide sees less than gate to source.
let t1      = delay + period
let t2      = t1 + period/2
let vh      = vdd/2
let vformed = 0.3
let zero    = 0*time
let vdda    = v(vdda)
let vddd    = v(vddd)
let p1d     = v(p1d)
let p1db    = v(p1db)
let p2d     = v(p2d)
let p2db    = v(p2db)
let tgate1  = toff1 - 0.5n
let tgate2  = toff2 - 0.5n
let stress  = 0

define emax(u1, u2) (u1 + u2 + abs(u1 - u2))/2
define emin(u1, u2) (u1 + u2 - abs(u1 - u2))/2
define pair(u1, u2, u3) emax(emax(abs(u1 - u2), abs(u1 - u3)), abs(u2 - u3))
define quad(u1, u2, u3, u4) emax(emax(pair(u1, u2, u3), abs(u1 - u4)), emax(abs(u2 - u4), abs(u3 - u4)))

* ---------------------------------------------------------------------------
* Signal-tracking switches
* ---------------------------------------------------------------------------
* The quantizer's bootstraps run from VDDD. Only the input switches have a
* twin, and the others stand in for their own.
set supplies = ( vdda vdda vdda vddd )
set twins    = ( outb_inp out_out1 out_out2 out_qin )
let index = 0
foreach kind inp out1 out2 qin
  let index = index + 1
  set supply = $supplies[$&index]
  let supply = v($supply)
  let s_mnb  = zero
  let s_mpc  = zero
  let s_mpu  = zero
  let s_mpt  = zero
  let s_mni  = zero
  let s_mnh  = zero
  let s_mnk  = zero
  let s_mns  = zero
  let s_mnd  = zero
  let s_main = zero
  let s_gb   = zero
  foreach level lo mid hi
    set inst = x{$kind}_{$level}
    let in   = v($level)
    let gate = v(g_{$kind}_{$level})
    let out  = v(out_{$kind}_{$level})
    let top  = v({$inst}.xboot.top)
    let bot  = v({$inst}.xboot.bot)
    let hold = v({$inst}.xboot.hold)

    * on-resistance and gate drive
    let drive = gate - in
    meas tran before find out at=$&ton1
    meas tran after find out at=$&toff1
    meas tran vgs find drive at=$&tgate1
    let ron = (after - before)/wtest
    echo ron_{$kind}_{$level}_ohm = $&ron
    echo vgs_{$kind}_{$level}_v = $&vgs

    * bootstrap devices
    let s_mnb  = emax(s_mnb, quad(bot, p1db, zero, zero))
    let s_mpc  = emax(s_mpc, quad(supply, gate, top, top))
    let s_mpu  = emax(s_mpu, quad(hold, p1d, supply, supply))
    let s_mpt  = emax(s_mpt, quad(gate, hold, top, top))
    let s_mni  = emax(s_mni, quad(bot, gate, in, bot))
    let s_mnh  = emax(s_mnh, quad(hold, gate, bot, bot))
    let s_mnk  = emax(s_mnk, quad(hold, p1d, bot, bot))
    let s_mns  = emax(s_mns, quad(bot, p1d, in, bot))
    let s_mnd  = emax(s_mnd, quad(gate, hold, bot, bot))

    * main switch, and its twin on the other DAC half
    set twin = $twins[$&index]
    let twin   = v({$twin}_{$level})
    let open   = (gate - emin(in, out)) lt vformed
    let s_main = emax(s_main, emax(pair(in, gate, out), emax(emax(in, out), gate*open)))
    let open   = (gate - emin(in, twin)) lt vformed
    let s_main = emax(s_main, emax(pair(in, gate, twin), emax(twin, gate*open)))
    let s_gb   = emax(s_gb, gate)
  end

  * gate edges at the top of the range
  let drive = v(g_{$kind}_hi) - v(hi)
  meas tran vgs find drive at=$&tgate1
  let v90 = 0.9*vgs
  meas tran trise trig v(p1d) val=$&vh rise=1 td=$&t1 targ drive val=$&v90 rise=1 td=$&t1
  meas tran tfall trig v(p1d) val=$&vh fall=1 td=$&t1 targ drive val=0.3 fall=1 td=$&t1
  let trise = 1e9*trise
  let tfall = 1e9*tfall
  echo gate_rise_{$kind}_ns = $&trise
  echo gate_fall_{$kind}_ns = $&tfall

  let s_kind = zero
  foreach device mnb mpc mpu mpt mni mnh mnk mns mnd main
    let vmax = vecmax(s_{$device})
    echo stress_{$kind}_{$device}_v = $&vmax
    let s_kind = emax(s_kind, s_{$device})
  end
  let vmax = vecmax(s_kind)
  echo stress_{$kind}_v = $&vmax
  let stress = emax(stress, vmax)
  let vgb = vecmax(s_gb)
  echo vgb_{$kind}_v = $&vgb
end

* ---------------------------------------------------------------------------
* Plate returns
* ---------------------------------------------------------------------------
set supplies = ( vdda vddd )
let index = 0
foreach kind ret qret
  let index = index + 1
  set supply = $supplies[$&index]
  let supply = v($supply)
  let gate = v(ph_{$kind})
  let in   = v(vcm)
  let top  = v(x{$kind}.top)
  let bot  = v(x{$kind}.bot)
  let hold = v(x{$kind}.hold)
  let p0   = v(plate_{$kind}_0)
  let p1   = v(plate_{$kind}_1)

  let drive = gate - in
  meas tran ilo find i(v{$kind}_lo) at=$&tgate2
  meas tran ihi find i(v{$kind}_hi) at=$&tgate2
  meas tran before find p0 at=$&ton2
  meas tran after find p0 at=$&toff2
  meas tran vgs find drive at=$&tgate2
  let ronlo  = 0.3/abs(ilo)
  let ronmid = (after - before)/wtest
  let ronhi  = 0.3/abs(ihi)
  echo ron_{$kind}_lo_ohm = $&ronlo
  echo ron_{$kind}_mid_ohm = $&ronmid
  echo ron_{$kind}_hi_ohm = $&ronhi
  echo vgs_{$kind}_mid_v = $&vgs

  let v90 = 0.9*vgs
  meas tran trise trig v(p2d) val=$&vh rise=1 td=$&t2 targ drive val=$&v90 rise=1 td=$&t2
  meas tran tfall trig v(p2d) val=$&vh fall=1 td=$&t2 targ drive val=0.3 fall=1 td=$&t2
  let trise = 1e9*trise
  let tfall = 1e9*tfall
  echo gate_rise_{$kind}_ns = $&trise
  echo gate_fall_{$kind}_ns = $&tfall

  let s_mnb  = quad(bot, p2db, zero, zero)
  let s_mpc  = quad(supply, gate, top, top)
  let s_mpu  = quad(hold, p2d, supply, supply)
  let s_mpt  = quad(gate, hold, top, top)
  let s_mni  = quad(bot, gate, in, bot)
  let s_mnh  = quad(hold, gate, bot, bot)
  let s_mnk  = quad(hold, p2d, bot, bot)
  let s_mns  = quad(bot, p2d, in, bot)
  let s_mnd  = quad(gate, hold, bot, bot)
  let open0  = (gate - emin(in, p0)) lt vformed
  let open1  = (gate - emin(in, p1)) lt vformed
  let s_main = emax(pair(in, gate, p0), pair(in, gate, p1))
  let s_main = emax(s_main, emax(emax(in, emax(p0, p1)), gate*emax(open0, open1)))

  let s_kind = zero
  foreach device mnb mpc mpu mpt mni mnh mnk mns mnd main
    let vmax = vecmax(s_{$device})
    echo stress_{$kind}_{$device}_v = $&vmax
    let s_kind = emax(s_kind, s_{$device})
  end
  let vmax = vecmax(s_kind)
  echo stress_{$kind}_v = $&vmax
  let stress = emax(stress, vmax)
  let vgb = vecmax(gate)
  echo vgb_{$kind}_v = $&vgb
end

echo stress_v = $&stress

* one run only; batch mode would run the analysis a second time
quit
.endc

.end
