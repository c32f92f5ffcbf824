switch testbench
* ---------------------------------------------------------------------------
* switch.sp  on-resistance and voltage stress of the mid-rail switches
* ---------------------------------------------------------------------------

.param vdd=1.2 vddd=1.2 vcm=0.6
.param period=31.25n delay=2n width=15n

* ---------------------------------------------------------------------------
* Supplies and phases
* ---------------------------------------------------------------------------
VVDDA   VDDA 0 {vdd}
VVCM    VCM 0 {vcm}
VCK     CK 0 pulse(0 {vddd} {delay} 0.1n 0.1n {width} {period})
VCKB    CKB 0 pulse({vddd} 0 {delay} 0.1n 0.1n {width} {period})

* Every switched plate is preset to the far end of the range while its switch
* is off, so each cycle starts with the largest first transient. A 20 uA step
* into the first plate, late in the second on phase, gives the on-resistance.
.model preset sw vt={vddd/2} vh=0 ron=100 roff=1e12
.param ton={delay + period + width - 5n} toff={delay + period + width - 1n}
.param wtest=20u

* one bootstrapped switch with its plate
.subckt sampler VDDA CK CKB IN G OUT PRE w=4u c=80f
XBOOT    VDDA 0 CK CKB IN G bootsw
XMAIN    IN G OUT 0 sg13_lv_nmos w={w} l=0.13u ad={0.3u*w} as={0.3u*w} pd={2*w+0.6u} ps={2*w+0.6u}
CLOAD    OUT 0 {c}
SPRESET  OUT PRE CKB 0 preset
.ends sampler

* ---------------------------------------------------------------------------
* Signal-tracking switches at VCM - 0.3 V, VCM and VCM + 0.3 V
* ---------------------------------------------------------------------------
VLO      LO 0 {vcm - 0.3}
VMID     MID 0 {vcm}
VHI      HI 0 {vcm + 0.3}

* input sampling of cint1, two halves of 2 units each
XINP_LO   VDDA CK CKB LO  G_INP_LO  OUT_INP_LO  HI sampler w=4u c=80f
XINP_MID  VDDA CK CKB MID G_INP_MID OUT_INP_MID LO sampler w=4u c=80f
XINP_HI   VDDA CK CKB HI  G_INP_HI  OUT_INP_HI  LO sampler w=4u c=80f
XINPB_LO  LO  G_INP_LO  OUTB_INP_LO  0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XINPB_MID MID G_INP_MID OUTB_INP_MID 0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XINPB_HI  HI  G_INP_HI  OUTB_INP_HI  0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
CINPB_LO  OUTB_INP_LO  0 80f
CINPB_MID OUTB_INP_MID 0 80f
CINPB_HI  OUTB_INP_HI  0 80f
SINPB_LO  OUTB_INP_LO  HI CKB 0 preset
SINPB_MID OUTB_INP_MID LO CKB 0 preset
SINPB_HI  OUTB_INP_HI  LO CKB 0 preset
IINP_MID  0 OUT_INP_MID pwl(0 0 {ton} 0 {ton + 50p} {wtest} {toff} {wtest} {toff + 50p} 0)
IINP_LO   0 OUT_INP_LO  pwl(0 0 {ton} 0 {ton + 50p} {wtest} {toff} {wtest} {toff + 50p} 0)
IINP_HI   0 OUT_INP_HI  pwl(0 0 {ton} 0 {ton + 50p} {wtest} {toff} {wtest} {toff + 50p} 0)

* output sampling of W1, 32 units
XOUT1_LO  VDDA CK CKB LO  G_OUT1_LO  OUT_OUT1_LO  HI sampler w=8u c=1.2p
XOUT1_MID VDDA CK CKB MID G_OUT1_MID OUT_OUT1_MID LO sampler w=8u c=1.2p
XOUT1_HI  VDDA CK CKB HI  G_OUT1_HI  OUT_OUT1_HI  LO sampler w=8u c=1.2p
IOUT1_LO  0 OUT_OUT1_LO  pwl(0 0 {ton} 0 {ton + 50p} {wtest} {toff} {wtest} {toff + 50p} 0)
IOUT1_MID 0 OUT_OUT1_MID pwl(0 0 {ton} 0 {ton + 50p} {wtest} {toff} {wtest} {toff + 50p} 0)
IOUT1_HI  0 OUT_OUT1_HI  pwl(0 0 {ton} 0 {ton + 50p} {wtest} {toff} {wtest} {toff + 50p} 0)

* output sampling of W2, 24 units
XOUT2_LO  VDDA CK CKB LO  G_OUT2_LO  OUT_OUT2_LO  HI sampler w=6u c=0.9p
XOUT2_MID VDDA CK CKB MID G_OUT2_MID OUT_OUT2_MID LO sampler w=6u c=0.9p
XOUT2_HI  VDDA CK CKB HI  G_OUT2_HI  OUT_OUT2_HI  LO sampler w=6u c=0.9p
IOUT2_LO  0 OUT_OUT2_LO  pwl(0 0 {ton} 0 {ton + 50p} {wtest} {toff} {wtest} {toff + 50p} 0)
IOUT2_MID 0 OUT_OUT2_MID pwl(0 0 {ton} 0 {ton + 50p} {wtest} {toff} {wtest} {toff + 50p} 0)
IOUT2_HI  0 OUT_OUT2_HI  pwl(0 0 {ton} 0 {ton + 50p} {wtest} {toff} {wtest} {toff + 50p} 0)

* quantizer input sampling, 4 units
XQIN_LO   VDDA CK CKB LO  G_QIN_LO  OUT_QIN_LO  HI sampler w=4u c=155f
XQIN_MID  VDDA CK CKB MID G_QIN_MID OUT_QIN_MID LO sampler w=4u c=155f
XQIN_HI   VDDA CK CKB HI  G_QIN_HI  OUT_QIN_HI  LO sampler w=4u c=155f
IQIN_LO   0 OUT_QIN_LO  pwl(0 0 {ton} 0 {ton + 50p} {wtest} {toff} {wtest} {toff + 50p} 0)
IQIN_MID  0 OUT_QIN_MID pwl(0 0 {ton} 0 {ton + 50p} {wtest} {toff} {wtest} {toff + 50p} 0)
IQIN_HI   0 OUT_QIN_HI  pwl(0 0 {ton} 0 {ton + 50p} {wtest} {toff} {wtest} {toff + 50p} 0)

* ---------------------------------------------------------------------------
* Plate returns, four switches on one boosted phase each
* ---------------------------------------------------------------------------
* The first two hold their plates at VCM - 0.3 V and VCM + 0.3 V and give the
* chord resistance for that step. The other two return plates preset to either
* end and give the resistance at VCM and the voltage stress.

* W1 and W2 plates, 32 units
XRET      VDDA 0 CK CKB VCM PH_RET bootvcm
VRET_LO   END_RET_LO 0 {vcm - 0.3}
VRET_HI   END_RET_HI 0 {vcm + 0.3}
XMRET_LO  END_RET_LO PH_RET VCM 0 sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u
XMRET_HI  END_RET_HI PH_RET VCM 0 sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u
XMRET_0   PLATE_RET_0 PH_RET VCM 0 sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u
XMRET_1   PLATE_RET_1 PH_RET VCM 0 sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u
CRET_0    PLATE_RET_0 0 1.2p
CRET_1    PLATE_RET_1 0 1.2p
SRET_0    PLATE_RET_0 LO CKB 0 preset
SRET_1    PLATE_RET_1 HI CKB 0 preset
IRET      0 PLATE_RET_0 pwl(0 0 {ton} 0 {ton + 50p} {wtest} {toff} {wtest} {toff + 50p} 0)

* quantizer X and threshold plates, 4 units
XQRET     VDDA 0 CK CKB VCM PH_QRET bootvcm
VQRET_LO  END_QRET_LO 0 {vcm - 0.3}
VQRET_HI  END_QRET_HI 0 {vcm + 0.3}
XMQRET_LO END_QRET_LO PH_QRET VCM 0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XMQRET_HI END_QRET_HI PH_QRET VCM 0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XMQRET_0  PLATE_QRET_0 PH_QRET VCM 0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XMQRET_1  PLATE_QRET_1 PH_QRET VCM 0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
CQRET_0   PLATE_QRET_0 0 155f
CQRET_1   PLATE_QRET_1 0 155f
SQRET_0   PLATE_QRET_0 LO CKB 0 preset
SQRET_1   PLATE_QRET_1 HI CKB 0 preset
IQRET     0 PLATE_QRET_0 pwl(0 0 {ton} 0 {ton + 50p} {wtest} {toff} {wtest} {toff + 50p} 0)

.csparam vdd    = {vdd}
.csparam period = {period}
.csparam delay  = {delay}
.csparam width  = {width}
.csparam ton    = {ton}
.csparam toff   = {toff}
.csparam wtest  = {wtest}
.tran 10p {delay + 3*period}

.control
run

* ---------------------------------------------------------------------------
* Windows
* ---------------------------------------------------------------------------
* Settled means from 3 ns after a phase edge to the next edge, in the second
* and third cycles. The first transient is the 3 ns after each edge.
let t1      = delay + period
let t2      = t1 + width + 0.1n
let t3      = t1 + period
let t4      = t2 + period
let t5      = t3 + period
let settled = ((time gt t1 + 3n) and (time lt t2)) or ((time gt t2 + 3n) and (time lt t3))
let settled = settled or ((time gt t3 + 3n) and (time lt t4)) or ((time gt t4 + 3n) and (time lt t5))
let first   = (time gt t1) and (not settled)
let tgate   = ton - 0.5n
let t2early = t2 - 1n
let vh      = vdd/2
let zero    = 0*time
let vdda    = v(vdda)
let ck      = v(ck)
let ckb     = v(ckb)

define emax(u1, u2) (u1 + u2 + abs(u1 - u2))/2
define quad(u1, u2, u3, u4) emax(emax(emax(abs(u1 - u2), abs(u1 - u3)), emax(abs(u1 - u4), abs(u2 - u3))), emax(abs(u2 - u4), abs(u3 - u4)))

* ---------------------------------------------------------------------------
* Signal-tracking switches
* ---------------------------------------------------------------------------
* The main switch's gate-to-bulk is left out of vmax_TYPE_main_v and printed
* apart as vgb_TYPE_main_v.
foreach kind inp out1 out2 qin
  let s_mnb  = zero
  let s_mpc  = zero
  let s_mpu  = zero
  let s_mpt  = zero
  let s_mni  = zero
  let s_mnh  = zero
  let s_mnk  = zero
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
    meas tran before find out at=$&ton
    meas tran after find out at=$&toff
    meas tran vgs find drive at=$&tgate
    let ron = (after - before)/wtest
    echo ron_{$kind}_{$level}_ohm = $&ron
    echo vgs_{$kind}_{$level}_v = $&vgs

    * stress, device by device
    let s_mnb  = emax(s_mnb, quad(bot, ckb, zero, zero))
    let s_mpc  = emax(s_mpc, quad(vdda, gate, top, top))
    let s_mpu  = emax(s_mpu, quad(hold, ck, vdda, vdda))
    let s_mpt  = emax(s_mpt, quad(gate, hold, top, top))
    let s_mni  = emax(s_mni, quad(bot, gate, in, bot))
    let s_mnh  = emax(s_mnh, quad(hold, gate, bot, bot))
    let s_mnk  = emax(s_mnk, quad(hold, ck, bot, bot))
    let s_mnd  = emax(s_mnd, quad(gate, hold, bot, bot))
    let s_main = emax(s_main, emax(emax(abs(in - gate), abs(in - out)), emax(abs(gate - out), emax(in, out))))
    let s_gb   = emax(s_gb, gate)
  end

  * gate edges at the top of the range
  let drive = v(g_{$kind}_hi) - v(hi)
  meas tran vgs find drive at=$&tgate
  let v90 = 0.9*vgs
  meas tran trise trig ck val=$&vh rise=2 targ drive val=$&v90 rise=1 td=$&t1
  meas tran tfall trig ck val=$&vh fall=2 targ drive val=0.3 fall=1 td=$&t2early
  let trise = 1e9*trise
  let tfall = 1e9*tfall
  echo gate_rise_{$kind}_ns = $&trise
  echo gate_fall_{$kind}_ns = $&tfall

  foreach device mnb mpc mpu mpt mni mnh mnk mnd main
    let vmax = vecmax(s_{$device}*settled)
    let vfirst = vecmax(s_{$device}*first)
    echo vmax_{$kind}_{$device}_v = $&vmax
    echo vfirst_{$kind}_{$device}_v = $&vfirst
  end
  let vgb = vecmax(s_gb*settled)
  echo vgb_{$kind}_main_v = $&vgb
end

* ---------------------------------------------------------------------------
* Plate returns
* ---------------------------------------------------------------------------
foreach kind ret qret
  let gate = v(ph_{$kind})
  let in   = v(vcm)
  let top  = v(x{$kind}.top)
  let bot  = v(x{$kind}.bot)
  let hold = v(x{$kind}.hold)
  let p0   = v(plate_{$kind}_0)
  let p1   = v(plate_{$kind}_1)

  let drive = gate - in
  meas tran ilo find i(v{$kind}_lo) at=$&tgate
  meas tran ihi find i(v{$kind}_hi) at=$&tgate
  meas tran before find p0 at=$&ton
  meas tran after find p0 at=$&toff
  meas tran vgs find drive at=$&tgate
  let ronlo  = 0.3/abs(ilo)
  let ronmid = (after - before)/wtest
  let ronhi  = 0.3/abs(ihi)
  echo ron_{$kind}_lo_ohm = $&ronlo
  echo ron_{$kind}_mid_ohm = $&ronmid
  echo ron_{$kind}_hi_ohm = $&ronhi
  echo vgs_{$kind}_mid_v = $&vgs

  let v90 = 0.9*vgs
  meas tran trise trig ck val=$&vh rise=2 targ drive val=$&v90 rise=1 td=$&t1
  meas tran tfall trig ck val=$&vh fall=2 targ drive val=0.3 fall=1 td=$&t2early
  let trise = 1e9*trise
  let tfall = 1e9*tfall
  echo gate_rise_{$kind}_ns = $&trise
  echo gate_fall_{$kind}_ns = $&tfall

  let s_mnb  = quad(bot, ckb, zero, zero)
  let s_mpc  = quad(vdda, gate, top, top)
  let s_mpu  = quad(hold, ck, vdda, vdda)
  let s_mpt  = quad(gate, hold, top, top)
  let s_mni  = quad(bot, gate, in, bot)
  let s_mnh  = quad(hold, gate, bot, bot)
  let s_mnk  = quad(hold, ck, bot, bot)
  let s_mnd  = quad(gate, hold, bot, bot)
  let s_mns  = quad(bot, ck, in, bot)
  let s_main = emax(emax(abs(in - gate), in), zero)
  let s_main = emax(s_main, emax(emax(abs(p0 - in), abs(p0 - gate)), p0))
  let s_main = emax(s_main, emax(emax(abs(p1 - in), abs(p1 - gate)), p1))
  foreach device mnb mpc mpu mpt mni mnh mnk mns mnd main
    let vmax = vecmax(s_{$device}*settled)
    let vfirst = vecmax(s_{$device}*first)
    echo vmax_{$kind}_{$device}_v = $&vmax
    echo vfirst_{$kind}_{$device}_v = $&vfirst
  end
  let vgb = vecmax(gate*settled)
  echo vgb_{$kind}_main_v = $&vgb
end

* one run only; batch mode would run the analysis a second time
quit
.endc

.end
