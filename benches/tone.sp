* tone.sp  whole modulator, -6 dBFS complex tone at 8.25 MHz, TEN low

* ---------------------------------------------------------------------------
* Conditions
* ---------------------------------------------------------------------------
.param vdd=1.2 vddd=1.2 vcm=0.6 vrefp=0.9 vrefn=0.3
.param period=31.25n delay=4n lead=32 record=256
.param tone=8.25e6 amplitude=0.15
* phase zero at the first recorded sample, the CLK fall of cycle lead
.param start={delay + period/2 + lead*period}
.param phase={-360*tone*start}

.include ../cells/osaquad.sp

* ---------------------------------------------------------------------------
* Supplies, references and bias from the host
* ---------------------------------------------------------------------------
VVDDA   VDDA 0 {vdd}
VVDDD   VDDD 0 {vddd}
VREFPS  REFPS 0 {vrefp}
VREFNS  REFNS 0 {vrefn}
VVCMS   VCMS 0 {vcm}
RREFP   REFPS VREFP 10
RREFN   REFNS VREFN 10
RVCM    VCMS VCM 10
IBIAS   VDDA IBIAS 10u
RBIAS   VDDA IBIAS 10meg

* ---------------------------------------------------------------------------
* Clock, test bits and input tone through 1 kOhm
* ---------------------------------------------------------------------------
VCLK    CLKS 0 pulse(0 {vddd} {delay} 0.2n 0.2n {period/2-0.2n} {period})
RCLK    CLKS CLK 100
VTEN    TEN 0 0
VTI     TI 0 0
VTQ     TQ 0 0

VXIP    XIPS 0 sin({vcm} {amplitude} {tone} 0 0 {phase+90})
VXIN    XINS 0 sin({vcm} {amplitude} {tone} 0 0 {phase+270})
VXQP    XQPS 0 sin({vcm} {amplitude} {tone} 0 0 {phase})
VXQN    XQNS 0 sin({vcm} {amplitude} {tone} 0 0 {phase+180})
RXIP    XIPS XIP 1k
RXIN    XINS XIN 1k
RXQP    XQPS XQP 1k
RXQN    XQNS XQN 1k

* ---------------------------------------------------------------------------
* Modulator and output loads
* ---------------------------------------------------------------------------
XDUT    VDDA VDDD 0 VCM VREFP VREFN IBIAS CLK XIP XIN XQP XQN TEN TI TQ
+ YIH YIL YQH YQL osaquad
CYIH    YIH 0 20f
CYIL    YIL 0 20f
CYQH    YQH 0 20f
CYQL    YQL 0 20f

* looser truncation control for fewer time points; a 48-cycle run decided as
* consistently with its sampled summing nodes as one without it
* The transient starts from the operating point that gmin stepping finds, with the
* output latches held at code 0 and the test latches low, since a free operating
* point leaves every SR latch at its metastable point.
.ic v(yih)=0 v(xdut.yihb)={vddd} v(yil)={vddd} v(xdut.yilb)=0
.ic v(yqh)=0 v(xdut.yqhb)={vddd} v(yql)={vddd} v(xdut.yqlb)=0
.ic v(xdut.xdac.tis)=0 v(xdut.xdac.tqs)=0

.option trtol=20
.tran 0.2n {delay + (lead + record)*period + 20n} 0 1n

* ---------------------------------------------------------------------------
* Power over the record
* ---------------------------------------------------------------------------
.meas tran ivdda avg i(VVDDA) from={start} to={start + record*period}
.meas tran ivddd avg i(VVDDD) from={start} to={start + record*period}
.meas tran irefp avg i(VREFPS) from={start} to={start + record*period}
.meas tran irefn avg i(VREFNS) from={start} to={start + record*period}
.meas tran ivcm avg i(VVCMS) from={start} to={start + record*period}
.meas tran power_mw param='-1000*(vdd*ivdda + vddd*ivddd + vrefp*irefp + vrefn*irefn + vcm*ivcm)'
