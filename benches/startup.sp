* startup.sp  whole modulator from a supply ramp, capacitors discharged

* ---------------------------------------------------------------------------
* Conditions
* ---------------------------------------------------------------------------
.param vdd=1.2 vddd=1.2 vcm=0.6 vrefp=0.9 vrefn=0.3
.param ramp=0.2u period=31.25n

.include ../cells/osaquad.sp

* ---------------------------------------------------------------------------
* Host supplies and references ramp together; the clock starts at the ramp's end
* ---------------------------------------------------------------------------
VVDDA   VDDA 0 pwl(0 0 {ramp} {vdd})
VVDDD   VDDD 0 pwl(0 0 {ramp} {vddd})
VREFPS  REFPS 0 pwl(0 0 {ramp} {vrefp})
VREFNS  REFNS 0 pwl(0 0 {ramp} {vrefn})
VVCMS   VCMS 0 pwl(0 0 {ramp} {vcm})
RREFP   REFPS VREFP 10
RREFN   REFNS VREFN 10
RVCM    VCMS VCM 10
IBIAS   VDDA IBIAS 10u
RBIAS   VDDA IBIAS 10meg

VCLK    CLKS 0 pulse(0 {vddd} {ramp} 0.2n 0.2n {period/2-0.2n} {period})
RCLK    CLKS CLK 100
VTEN    TEN 0 0
VTI     TI 0 0
VTQ     TQ 0 0
RXIP    VCM XIP 1k
RXIN    VCM XIN 1k
RXQP    VCM XQP 1k
RXQN    VCM XQN 1k

XDUT    VDDA VDDD 0 VCM VREFP VREFN IBIAS CLK XIP XIN XQP XQN TEN TI TQ
+ YIH YIL YQH YQL osaquad
CYIH    YIH 0 20f
CYIL    YIL 0 20f
CYQH    YQH 0 20f
CYQL    YQL 0 20f

* looser truncation control, as in the mod bench; uic starts every node at 0 V, the
* state of a discharged chip before its supplies ramp
.option trtol=20
.tran 0.5n 2.5u 0 2n uic

.control
save v(xdut.p1) v(xdut.p2) v(xdut.w1ip) v(xdut.w1in) v(xdut.w1qp) v(xdut.w1qn) v(xdut.w2ip) v(xdut.w2in) v(xdut.w2qp) v(xdut.w2qn)
run
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(xdut.p1) v(xdut.p2) v(xdut.w1ip) v(xdut.w1in) v(xdut.w1qp) v(xdut.w1qn) v(xdut.w2ip) v(xdut.w2in) v(xdut.w2qp) v(xdut.w2qn)
* one run only; batch mode would run the analysis a second time
quit
.endc
.end
