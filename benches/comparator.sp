comparator testbench, offset search and decision time in the quantizer's summing network
* ---------------------------------------------------------------------------
* comparator.sp  StrongARM offset and decision time from a summing network
* ---------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/clkgen.sp
.include ../cells/strongarm.sp

* ---------------------------------------------------------------------------
* Conditions
* ---------------------------------------------------------------------------
.param vdd=1.2 vddd=1.2 vcm=0.6 vrefp=0.9 vrefn=0.3
.param period=31.25n delay=4n
.param warmup=2 search=10 timing=4
.param span=8m overdrive=1m
* plate-to-comparator gain of the summing network with the pair's gate load, measured at tt
.param gain=0.88
* the threshold branch is cancelled at the plates, so the search starts at zero margin
.param threshold={(vrefp - vrefn)/17}
.param first={delay + period/2 + warmup*period + 8n}
.param finish={first + search*period - 4n}
.param stop={delay + period/2 + (warmup + search + timing + 1)*period - 4n}

.option method=gear

* ---------------------------------------------------------------------------
* Supplies and references from the host
* ---------------------------------------------------------------------------
VVDDD   VDDD 0 {vddd}
VVDUT   VDUT 0 {vddd}
VREFPS  REFPS 0 {vrefp}
VREFNS  REFNS 0 {vrefn}
VVCMS   VCMS 0 {vcm}
RREFP   REFPS VREFP 10
RREFN   REFNS VREFN 10
RVCM    VCMS VCM 10
XCREFP  VREFP 0 cap_cmim w=20u l=20u
XCREFN  VREFN 0 cap_cmim w=20u l=20u
XCVCM   VCM 0 cap_cmim w=20u l=20u

* ---------------------------------------------------------------------------
* Clock generator with the modulator's phase loads
* ---------------------------------------------------------------------------
VCLK    CLKS 0 pulse(0 {vddd} {delay} 0.2n 0.2n {period/2-0.2n} {period})
RCLK    CLKS CLK 100
XCLK    VDDD 0 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB CKC clkgen
XLP1    P1 0 cparasitic c=350f
XLP1B   P1B 0 cparasitic c=140f
XLP1D   P1D 0 cparasitic c=480f
XLP1DB  P1DB 0 cparasitic c=480f
XLP2    P2 0 cparasitic c=350f
XLP2B   P2B 0 cparasitic c=140f
XLP2D   P2D 0 cparasitic c=480f
XLP2DB  P2DB 0 cparasitic c=480f
XLCKC   CKC 0 cparasitic c=40f

* ---------------------------------------------------------------------------
* Search and test input
* ---------------------------------------------------------------------------
* ACC moves by span/2^k after decision k, down when Q is high, so it ends on
* the comparator's threshold. Then the input steps overdrive past it, both ways.
VWIN    WIN 0 pulse(0 1 {first} 0.1n 0.1n 0.8n {period})
VSIGN   SIGN 0 pulse(-1 1 {finish} 0.1n 0.1n {period-0.1n} {2*period})
BACC    0 ACC I=v(WIN)*(time < finish)*(-tanh((v(Q) - vddd/2)*20))*span*pow(2, -floor((time - first + 1n)/period))/0.9n
CACC    ACC 0 1
BDIFF   DIFF 0 V=threshold + v(ACC) + (time > finish)*v(SIGN)*overdrive/gain
BXP     SRCP 0 V=vcm + v(DIFF)/2
BXN     SRCN 0 V=vcm - v(DIFF)/2

* ---------------------------------------------------------------------------
* Summing network, as one comparator of the quantizer
* ---------------------------------------------------------------------------
* P side: X (2 units through 1 kOhm), W1 and W2 (15 units from the integrator
* outputs), threshold (1 unit, VCM to VREFN)
RXP      SRCP XSP 1k
XNXP     XSP P1D SXP 0 sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XPXP     XSP P1DB SXP VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XNXVP    SXP P2D VCM 0 sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XPXVP    SXP P2DB VCM VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
RWP      SRCP WSP 200
XNWP     WSP P1D SWP 0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XPWP     WSP P1DB SWP VDDD sg13_lv_pmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u
XNWVP    SWP P2D VCM 0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XPWVP    SWP P2DB VCM VDDD sg13_lv_pmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u
XMTL     STP P2DB VREFN 0 sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u
XNTLV    STP P2D VCM 0 sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XPTLV    STP P2DB VCM VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XCXP1    SUMP SXP cap_cmim w=5u l=5u
XCXP2    SUMP SXP cap_cmim w=5u l=5u
XCWP1    SUMP SWP cap_cmim w=5u l=5u
XCWP2    SUMP SWP cap_cmim w=5u l=5u
XCWP3    SUMP SWP cap_cmim w=5u l=5u
XCWP4    SUMP SWP cap_cmim w=5u l=5u
XCWP5    SUMP SWP cap_cmim w=5u l=5u
XCWP6    SUMP SWP cap_cmim w=5u l=5u
XCWP7    SUMP SWP cap_cmim w=5u l=5u
XCWP8    SUMP SWP cap_cmim w=5u l=5u
XCWP9    SUMP SWP cap_cmim w=5u l=5u
XCWP10   SUMP SWP cap_cmim w=5u l=5u
XCWP11   SUMP SWP cap_cmim w=5u l=5u
XCWP12   SUMP SWP cap_cmim w=5u l=5u
XCWP13   SUMP SWP cap_cmim w=5u l=5u
XCWP14   SUMP SWP cap_cmim w=5u l=5u
XCWP15   SUMP SWP cap_cmim w=5u l=5u
XCTP1    SUMP STP cap_cmim w=5u l=5u
XMRP     SUMP P2 VREFN 0 sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XWSUMP   SUMP 0 cparasitic c=5f
XWSXP    SXP 0 cparasitic c=3f
XWSWP    SWP 0 cparasitic c=20f
XWSTP    STP 0 cparasitic c=3f

* N side, threshold plate from VCM to VREFP
RXN      SRCN XSN 1k
XNXN     XSN P1D SXN 0 sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XPXN     XSN P1DB SXN VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XNXVN    SXN P2D VCM 0 sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XPXVN    SXN P2DB VCM VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
RWN      SRCN WSN 200
XNWN     WSN P1D SWN 0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XPWN     WSN P1DB SWN VDDD sg13_lv_pmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u
XNWVN    SWN P2D VCM 0 sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XPWVN    SWN P2DB VCM VDDD sg13_lv_pmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u
XMTH     STN P2D VREFP VDDD sg13_lv_pmos w=20u l=0.13u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u
XNTHV    STN P2D VCM 0 sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XPTHV    STN P2DB VCM VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XCXN1    SUMN SXN cap_cmim w=5u l=5u
XCXN2    SUMN SXN cap_cmim w=5u l=5u
XCWN1    SUMN SWN cap_cmim w=5u l=5u
XCWN2    SUMN SWN cap_cmim w=5u l=5u
XCWN3    SUMN SWN cap_cmim w=5u l=5u
XCWN4    SUMN SWN cap_cmim w=5u l=5u
XCWN5    SUMN SWN cap_cmim w=5u l=5u
XCWN6    SUMN SWN cap_cmim w=5u l=5u
XCWN7    SUMN SWN cap_cmim w=5u l=5u
XCWN8    SUMN SWN cap_cmim w=5u l=5u
XCWN9    SUMN SWN cap_cmim w=5u l=5u
XCWN10   SUMN SWN cap_cmim w=5u l=5u
XCWN11   SUMN SWN cap_cmim w=5u l=5u
XCWN12   SUMN SWN cap_cmim w=5u l=5u
XCWN13   SUMN SWN cap_cmim w=5u l=5u
XCWN14   SUMN SWN cap_cmim w=5u l=5u
XCWN15   SUMN SWN cap_cmim w=5u l=5u
XCTN1    SUMN STN cap_cmim w=5u l=5u
XMRN     SUMN P2 VREFN 0 sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XWSUMN   SUMN 0 cparasitic c=5f
XWSXN    SXN 0 cparasitic c=3f
XWSWN    SWN 0 cparasitic c=20f
XWSTN    STN 0 cparasitic c=3f

* ---------------------------------------------------------------------------
* Comparator and its DAC loads
* ---------------------------------------------------------------------------
XDUT     VDUT 0 SUMP SUMN CKC P2DB Q QB strongarm
XWQ      Q 0 cparasitic c=20f
XWQB     QB 0 cparasitic c=20f

* reference inverters of the DAC and their plate switches, as in dac.sp
XMUQ     DQ Q VREFP VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMDQ     DQ Q VREFN 0 sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XNQ      DQ P2D PQ 0 sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XPQ      DQ P2DB PQ VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XWDQ     DQ 0 cparasitic c=3f
XCPQ1    PQ 0 cap_cmim w=5u l=5u
XCPQ2    PQ 0 cap_cmim w=5u l=5u
XMUQB    DQB QB VREFP VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMDQB    DQB QB VREFN 0 sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XNQB     DQB P2D PQB 0 sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XPQB     DQB P2DB PQB VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XWDQB    DQB 0 cparasitic c=3f
XCPQB1   PQB 0 cap_cmim w=5u l=5u
XCPQB2   PQB 0 cap_cmim w=5u l=5u

* a 10 ps step limit stopped the run at source breakpoints
.tran 0.1n {stop} 0 1n

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------
* The margin is the summing-node difference 20 ps before the comparator clock
* crosses half supply. The offset is the margin of the cycle after the last
* search step, within span/2^(search-1) of the threshold. Decision times run
* from that crossing to Q and to the DAC reference node crossing VCM, worst of
* the timing cycles.

.csparam vsup = {vddd}
.csparam vmid = {vcm}
.csparam period = {period}
.csparam base = {delay + period/2}
.csparam warmup = {warmup}
.csparam search = {search}
.csparam timing = {timing}
.save v(CKC) v(SUMP) v(SUMN) v(Q) v(QB) v(DQ) v(DQB) i(VVDUT)

.control
run

let vh = vsup/2
let margin = v(SUMP) - v(SUMN)
let middle = (v(SUMP) + v(SUMN))/2

* firing instants of every cycle
let cycles = warmup + search + 1 + timing
let fire = vector(cycles)
let k = 0
while k < cycles
  let tfrom = base + k*period - 2n
  let tk = 0
  meas tran tk when v(CKC)=$&vh rise=1 td=$&tfrom
  let fire[k] = tk
  let k = k + 1
end

* offset from the cycle after the last search step
let tlast = fire[warmup + search] - 20p
let offset = 0
meas tran offset find margin at=$&tlast
let offset_mv = offset*1e3

* decision times and overdrive of the timing cycles; the input changes sign
* every cycle, so from the second cycle on every decision moves Q
let worst_q = 0
let worst_dac = 0
let smallest = 1
let wrong = 0
let k = warmup + search + 1
while k < cycles
  let tf = fire[k]
  let tread = tf - 20p
  let tend = tf + 10n
  let mk = 0
  let qend = 0
  meas tran mk find margin at=$&tread
  meas tran qend find v(Q) at=$&tend
  let over = mk - offset
  if abs(over) lt smallest
    let smallest = abs(over)
  end
  if (qend gt vh) ne (over gt 0)
    let wrong = wrong + 1
  end
  if k gt warmup + search + 1
    let tq = 1
    let tqb = 1
    let td = 1
    let tdb = 1
    meas tran tq when v(Q)=$&vh cross=1 td=$&tf
    meas tran tqb when v(QB)=$&vh cross=1 td=$&tf
    meas tran td when v(DQ)=$&vmid cross=1 td=$&tf
    meas tran tdb when v(DQB)=$&vmid cross=1 td=$&tf
    let latest = tq - tf
    if tqb gt tq
      let latest = tqb - tf
    end
    if latest gt worst_q
      let worst_q = latest
    end
    let latest = td - tf
    if tdb gt td
      let latest = tdb - tf
    end
    if latest gt worst_dac
      let worst_dac = latest
    end
  end
  let k = k + 1
end

* common mode of the summing nodes at firing and its peak before P2D
let tf = fire[warmup + search + 1]
let tread = tf - 20p
let tpeak = tf + 1.2n
let cm_fire = 0
let cm_peak = 0
meas tran cm_fire find middle at=$&tread
meas tran cm_peak max middle from=$&tf to=$&tpeak

* comparator supply over the timing cycles
let t1 = fire[warmup + search + 1] - 1n
let t2 = t1 + timing*period
let isup = 0
meas tran isup avg i(VVDUT) from=$&t1 to=$&t2

let overdrive_mv = smallest*1e3
let latch_ns = worst_q*1e9
let delay_ns = worst_dac*1e9
let cm_fire_v = cm_fire
let cm_peak_v = cm_peak
let power_uw = -isup*vsup*1e6
echo "offset_mv = $&offset_mv"
echo "overdrive_mv = $&overdrive_mv"
echo "latch_ns = $&latch_ns"
echo "delay_ns = $&delay_ns"
echo "decisions_wrong = $&wrong"
echo "cm_fire_v = $&cm_fire_v"
echo "cm_peak_v = $&cm_peak_v"
echo "power_uw = $&power_uw"
* one run only; batch mode would run the analysis a second time
quit
.endc

.end
