* settle.sp  integrator settling for the largest step, next stage in place

* ---------------------------------------------------------------------------
* Conditions
* ---------------------------------------------------------------------------
* Cycles 6 to 8 step W1Q by 1 LSB and the other outputs by 0.375 to 0.5 LSB in the
* integrating phase of cycle 8, whose CLK low is held for 80 ns so that the final
* value is the settled one and not the one at the end of a normal phase.
.param vdd=1.2 vddd=1.2 vcm=0.6 vrefp=0.9 vrefn=0.3
* full scale on one side of a differential pair
.param side={(vrefp - vrefn)/2}

.include host.sp
.include rig.sp

* ---------------------------------------------------------------------------
* Clock: cycles 0 to 8 from 4 ns, period 31.25 ns, then low
* ---------------------------------------------------------------------------
VCLK    CLKS 0 pwl(0 0 4n 0 4.2n {vddd} 19.625n {vddd} 19.825n 0
+ 35.25n 0 35.45n {vddd} 50.875n {vddd} 51.075n 0
+ 66.5n 0 66.7n {vddd} 82.125n {vddd} 82.325n 0
+ 97.75n 0 97.95n {vddd} 113.375n {vddd} 113.575n 0
+ 129n 0 129.2n {vddd} 144.625n {vddd} 144.825n 0
+ 160.25n 0 160.45n {vddd} 175.875n {vddd} 176.075n 0
+ 191.5n 0 191.7n {vddd} 207.125n {vddd} 207.325n 0
+ 222.75n 0 222.95n {vddd} 238.375n {vddd} 238.575n 0
+ 254n 0 254.2n {vddd} 269.625n {vddd} 269.825n 0)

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
VDIH    DIHS 0 0
VDIL    DILS 0 pwl(0 {vddd} 208.125n {vddd} 208.325n 0 270.625n 0 270.825n {vddd})
VDQH    DQHS 0 pwl(0 0 239.375n 0 239.575n {vddd} 270.625n {vddd} 270.825n 0)
VDQL    DQLS 0 pwl(0 {vddd} 208.125n {vddd} 208.325n 0 239.375n 0 239.575n {vddd}
+ 270.625n {vddd} 270.825n 0)
VTEN    TEN 0 0
VTI     TI 0 0
VTQ     TQ 0 0

* The whole-modulator tolerances. At tt the settling time moved by 0.14 ns against
* reltol=1e-4 with default truncation, at under half the CPU time.
.option reltol=1e-3 trtol=20
.tran 0.1n 350n 0 0.2n

.control
save v(p2) v(w1ip) v(w1in) v(w1qp) v(w1qn) v(w2ip) v(w2in) v(w2qp) v(w2qn)
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(p2) v(w1ip) v(w1in) v(w1qp) v(w1qn) v(w2ip) v(w2in) v(w2qp) v(w2qn)
* one run only; batch mode would run the analysis a second time
quit
.endc
.end
