* settle.sp  integrator settling for the largest step, next stage in place

* ---------------------------------------------------------------------------
* Conditions
* ---------------------------------------------------------------------------
* Cycles 6 to 8 step W1Q by 1 LSB and the other outputs by 0.375 to 0.5 LSB in the
* integrating phase of cycle 8, whose CLK low is held for 80 ns so that the final
* value is the settled one and not the one at the end of a normal phase. Cycle 9's
* sampling phase then loads the outputs, which must hold that value when P1 falls.
* The branches' right plates open on P1, so the sampled charge is fixed there; the
* comparators fire on the same edge and kick the plates until P1D opens them.
.param vdd=1.2 vddd=1.2 vcm=0.6 vrefp=0.9 vrefn=0.3
* full scale on one side of a differential pair
.param side={(vrefp - vrefn)/2}
* reset level of the quantizer's summing nodes
.param vsum={vrefn}

.include host.sp
.include rig.sp

* ---------------------------------------------------------------------------
* Clock: cycles 0 to 8 from 4 ns, period 31.25 ns, low for 80 ns, then cycle 9
* ---------------------------------------------------------------------------
VCLK    CLKS 0 pwl(0 0 4n 0 4.2n {vddd} 19.625n {vddd} 19.825n 0
+ 35.25n 0 35.45n {vddd} 50.875n {vddd} 51.075n 0
+ 66.5n 0 66.7n {vddd} 82.125n {vddd} 82.325n 0
+ 97.75n 0 97.95n {vddd} 113.375n {vddd} 113.575n 0
+ 129n 0 129.2n {vddd} 144.625n {vddd} 144.825n 0
+ 160.25n 0 160.45n {vddd} 175.875n {vddd} 176.075n 0
+ 191.5n 0 191.7n {vddd} 207.125n {vddd} 207.325n 0
+ 222.75n 0 222.95n {vddd} 238.375n {vddd} 238.575n 0
+ 254n 0 254.2n {vddd} 269.625n {vddd} 269.825n 0
+ 349.825n 0 350.025n {vddd} 365.45n {vddd} 365.65n 0)

* ---------------------------------------------------------------------------
* Inputs: XI = -0.5 LSB in cycle 6, XQ = -0.5 LSB in cycle 7
* ---------------------------------------------------------------------------
VXIP    XIPS 0 pwl(0 {vcm} 183.69n {vcm} 184.19n {vcm - side/2} 214.94n {vcm - side/2} 215.44n {vcm})
VXIN    XINS 0 pwl(0 {vcm} 183.69n {vcm} 184.19n {vcm + side/2} 214.94n {vcm + side/2} 215.44n {vcm})
VXQP    XQPS 0 pwl(0 {vcm} 214.94n {vcm} 215.44n {vcm - side/2} 246.19n {vcm - side/2} 246.69n {vcm})
VXQN    XQNS 0 pwl(0 {vcm} 214.94n {vcm} 215.44n {vcm + side/2} 246.19n {vcm + side/2} 246.69n {vcm})

* ---------------------------------------------------------------------------
* Codes: YI = -1, -1, 0 and YQ = -1, +1, -1 in cycles 6, 7, 8, else 0
* ---------------------------------------------------------------------------
* The bits that change come from comparators of the design, fired by the clock
* generator, driven 1 mV past threshold and loaded by the DAC's reference
* inverters, so their delay is this corner's. The inputs change 10 ns after each
* CLK fall, in the integrating phase before the cycle whose code they set. YQ goes
* from +1 to -1 in cycle 8 with such a late decision.
.param period=31.25n vdec=1m
.param tin1={19.725n + 10n + 5*period} tin2={tin1 + period} tin3={tin2 + period}
VDIH    DIHS 0 0
XBIH    DIHS DIH DIHB benchbit
VCIL    CILS 0 pwl(0 {vdec} {tin1} {vdec} {tin1 + 0.2n} {-vdec} {tin3} {-vdec} {tin3 + 0.2n} {vdec})
VCQH    CQHS 0 pwl(0 {-vdec} {tin2} {-vdec} {tin2 + 0.2n} {vdec} {tin3} {vdec} {tin3 + 0.2n} {-vdec})
VCQL    CQLS 0 pwl(0 {vdec} {tin1} {vdec} {tin1 + 0.2n} {-vdec} {tin2} {-vdec} {tin2 + 0.2n} {vdec}
+ {tin3} {vdec} {tin3 + 0.2n} {-vdec})
XCMPIL  VDDD 0 CILP CILN CKC P2DB DIL DILB strongarm
XCMPQH  VDDD 0 CQHP CQHN CKC P2DB DQH DQHB strongarm
XCMPQL  VDDD 0 CQLP CQLN CKC P2DB DQL DQLB strongarm
XDRIVE  CILS CQHS CQLS CILP CILN CQHP CQHN CQLP CQLN summing

* bit wiring to the DAC and the top's output pins
XWDIL    DIL 0 cparasitic c=20f
XWDILB   DILB 0 cparasitic c=20f
XWDQH    DQH 0 cparasitic c=20f
XWDQHB   DQHB 0 cparasitic c=20f
XWDQL    DQL 0 cparasitic c=20f
XWDQLB   DQLB 0 cparasitic c=20f

* comparator inputs at the summing network's common mode and impedance
.subckt summing il qh ql ilp iln qhp qhn qlp qln
BILP    ilps 0 V={vsum} + v(il)/2
BILN    ilns 0 V={vsum} - v(il)/2
BQHP    qhps 0 V={vsum} + v(qh)/2
BQHN    qhns 0 V={vsum} - v(qh)/2
BQLP    qlps 0 V={vsum} + v(ql)/2
BQLN    qlns 0 V={vsum} - v(ql)/2
RILP    ilps ilp 1k
RILN    ilns iln 1k
RQHP    qhps qhp 1k
RQHN    qhns qhn 1k
RQLP    qlps qlp 1k
RQLN    qlns qln 1k
CILP    ilp 0 680f
CILN    iln 0 680f
CQHP    qhp 0 680f
CQHN    qhn 0 680f
CQLP    qlp 0 680f
CQLN    qln 0 680f
.ends summing

VTEN    TEN 0 0
VTI     TI 0 0
VTQ     TQ 0 0

* The whole-modulator tolerances. At tt the settling time moved by 0.14 ns against
* reltol=1e-4 with default truncation, at under half the CPU time.
* The transient starts from the operating point that gmin stepping finds, with
* every comparator's output latch held at code 0 and the test latches low.
.ic v(yih)=0 v(yihb)={vddd} v(yil)={vddd} v(yilb)=0 v(yqh)=0 v(yqhb)={vddd} v(yql)={vddd} v(yqlb)=0
.ic v(dil)={vddd} v(dilb)=0 v(dqh)=0 v(dqhb)={vddd} v(dql)={vddd} v(dqlb)=0
.ic v(xdac.tis)=0 v(xdac.tqs)=0

.option reltol=1e-3 trtol=20
.tran 0.1n 368n 0 0.2n

.control
save v(p2) v(p1) v(p1d) v(w1ip) v(w1in) v(w1qp) v(w1qn) v(w2ip) v(w2in) v(w2qp) v(w2qn)
+ v(sw1ip) v(sw1in) v(sw1qp) v(sw1qn) v(sw2ip) v(sw2in) v(sw2qp) v(sw2qn) v(dqh) v(dql) v(dil)
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(p2) v(p1) v(p1d) v(w1ip) v(w1in) v(w1qp) v(w1qn) v(w2ip) v(w2in) v(w2qp) v(w2qn)
+ v(sw1ip) v(sw1in) v(sw1qp) v(sw1qn) v(sw2ip) v(sw2in) v(sw2qp) v(sw2qn) v(dqh) v(dql) v(dil)
* one run only; batch mode would run the analysis a second time
quit
.endc
.end
