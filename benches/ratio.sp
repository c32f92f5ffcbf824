* ratio.sp  charge gains of the first integrator's branches, I and Q

* ---------------------------------------------------------------------------
* Conditions
* ---------------------------------------------------------------------------
* Four quiet cycles with TEN low, then 20 cycles of input, code and test bits with
* TEN high, chosen so that every output stays within 0.5 LSB. The post fits each
* path's recursion to the sampled outputs to get one gain for every branch.
.param vdd=1.2 vddd=1.2 vcm=0.6 vrefp=0.9 vrefn=0.3
* TEN in the fitted cycles; ten=0 shows that T then moves no charge
.param ten=1
* full scale on one side of a differential pair
.param side={(vrefp - vrefn)/2}
.param period=31.25n delay=4n

.include host.sp
.include front.sp

* next stage as lumped capacitors: cint2 input, 2 units to its right plate near VCMI;
* both quantizer networks, 14 units to summing nodes reset to VREFN
XLIP1   SW1IP VCMI cap_cmim w=5u l=10u
XLIN1   SW1IN VCMI cap_cmim w=5u l=10u
XLQP1   SW1QP VCMI cap_cmim w=5u l=10u
XLQN1   SW1QN VCMI cap_cmim w=5u l=10u
XLIP2   SW1IP VREFN cap_cmim w=5u l=70u
XLIN2   SW1IN VREFN cap_cmim w=5u l=70u
XLQP2   SW1QP VREFN cap_cmim w=5u l=70u
XLQN2   SW1QN VREFN cap_cmim w=5u l=70u

VCLK    CLKS 0 pulse(0 {vddd} {delay} 0.2n 0.2n {period/2-0.2n} {period})
XBIH    DIHS DIH DIHB benchbit
XBIL    DILS DIL DILB benchbit
XBQH    DQHS DQH DQHB benchbit
XBQL    DQLS DQL DQLB benchbit
RTI     TIS TI 100
RTQ     TQS TQ 100
RTEN    TENS TEN 100

* ---------------------------------------------------------------------------
* Input, code and test bits, one change a cycle at most
* ---------------------------------------------------------------------------
VXIP    XIPS 0 pwl(0 {vcm} 121.188n {vcm} 121.688n {vcm + 0.5*side} 152.438n {vcm + 0.5*side} 
+ 152.938n {vcm} 246.188n {vcm} 246.688n {vcm + 0.5*side} 308.688n {vcm + 0.5*side} 
+ 309.188n {vcm - 0.5*side} 402.438n {vcm - 0.5*side} 402.938n {vcm} 433.688n {vcm} 
+ 434.188n {vcm - 0.5*side} 464.938n {vcm - 0.5*side} 465.438n {vcm + 0.5*side} 
+ 496.188n {vcm + 0.5*side} 496.688n {vcm} 558.688n {vcm} 559.188n {vcm - 0.5*side} 
+ 589.938n {vcm - 0.5*side} 590.438n {vcm + 0.5*side} 621.188n {vcm + 0.5*side} 621.688n {vcm} 
+ 652.438n {vcm} 652.938n {vcm - 0.5*side} 746.188n {vcm - 0.5*side} 746.688n {vcm})
VXIN    XINS 0 pwl(0 {vcm} 121.188n {vcm} 121.688n {vcm - 0.5*side} 152.438n {vcm - 0.5*side} 
+ 152.938n {vcm} 246.188n {vcm} 246.688n {vcm - 0.5*side} 308.688n {vcm - 0.5*side} 
+ 309.188n {vcm + 0.5*side} 402.438n {vcm + 0.5*side} 402.938n {vcm} 433.688n {vcm} 
+ 434.188n {vcm + 0.5*side} 464.938n {vcm + 0.5*side} 465.438n {vcm - 0.5*side} 
+ 496.188n {vcm - 0.5*side} 496.688n {vcm} 558.688n {vcm} 559.188n {vcm + 0.5*side} 
+ 589.938n {vcm + 0.5*side} 590.438n {vcm - 0.5*side} 621.188n {vcm - 0.5*side} 621.688n {vcm} 
+ 652.438n {vcm} 652.938n {vcm + 0.5*side} 746.188n {vcm + 0.5*side} 746.688n {vcm})
VXQP    XQPS 0 pwl(0 {vcm} 152.438n {vcm} 152.938n {vcm + 0.5*side} 183.688n {vcm + 0.5*side} 
+ 184.188n {vcm - 0.5*side} 214.938n {vcm - 0.5*side} 215.438n {vcm + 0.5*side} 
+ 246.188n {vcm + 0.5*side} 246.688n {vcm - 0.5*side} 371.188n {vcm - 0.5*side} 371.688n {vcm} 
+ 402.438n {vcm} 402.938n {vcm + 0.5*side} 433.688n {vcm + 0.5*side} 434.188n {vcm - 0.5*side} 
+ 464.938n {vcm - 0.5*side} 465.438n {vcm + 0.5*side} 496.188n {vcm + 0.5*side} 496.688n {vcm} 
+ 558.688n {vcm} 559.188n {vcm + 0.5*side} 621.188n {vcm + 0.5*side} 621.688n {vcm - 0.5*side} 
+ 652.438n {vcm - 0.5*side} 652.938n {vcm + 0.5*side} 746.188n {vcm + 0.5*side} 746.688n {vcm})
VXQN    XQNS 0 pwl(0 {vcm} 152.438n {vcm} 152.938n {vcm - 0.5*side} 183.688n {vcm - 0.5*side} 
+ 184.188n {vcm + 0.5*side} 214.938n {vcm + 0.5*side} 215.438n {vcm - 0.5*side} 
+ 246.188n {vcm - 0.5*side} 246.688n {vcm + 0.5*side} 371.188n {vcm + 0.5*side} 371.688n {vcm} 
+ 402.438n {vcm} 402.938n {vcm - 0.5*side} 433.688n {vcm - 0.5*side} 434.188n {vcm + 0.5*side} 
+ 464.938n {vcm + 0.5*side} 465.438n {vcm - 0.5*side} 496.188n {vcm - 0.5*side} 496.688n {vcm} 
+ 558.688n {vcm} 559.188n {vcm - 0.5*side} 621.188n {vcm - 0.5*side} 621.688n {vcm + 0.5*side} 
+ 652.438n {vcm + 0.5*side} 652.938n {vcm - 0.5*side} 746.188n {vcm - 0.5*side} 746.688n {vcm})
VDIH    DIHS 0 pwl(0 0 145.625n 0 145.825n {vddd} 176.875n {vddd} 177.075n 0 270.625n 0 
+ 270.825n {vddd} 301.875n {vddd} 302.075n 0)
VDQH    DQHS 0 pwl(0 0 176.875n 0 177.075n {vddd} 208.125n {vddd} 208.325n 0 239.375n 0 
+ 239.575n {vddd} 270.625n {vddd} 270.825n 0 458.125n 0 458.325n {vddd} 489.375n {vddd} 
+ 489.575n 0 676.875n 0 677.075n {vddd} 708.125n {vddd} 708.325n 0)
VDIL    DILS 0 pwl(0 {vddd} 364.375n {vddd} 364.575n 0 395.625n 0 395.825n {vddd} 
+ 645.625n {vddd} 645.825n 0 676.875n 0 677.075n {vddd})
VDQL    DQLS 0 pwl(0 {vddd} 208.125n {vddd} 208.325n 0 239.375n 0 239.575n {vddd} 
+ 301.875n {vddd} 302.075n 0 395.625n 0 395.825n {vddd})
VTIS    TIS 0 pwl(0 0 160.75n 0 160.95n {vddd} 192n {vddd} 192.2n 0 285.75n 0 285.95n {vddd} 
+ 348.25n {vddd} 348.45n 0 473.25n 0 473.45n {vddd} 504.5n {vddd} 504.7n 0 535.75n 0 
+ 535.95n {vddd} 567n {vddd} 567.2n 0 598.25n 0 598.45n {vddd} 692n {vddd} 692.2n 0 723.25n 0 
+ 723.45n {vddd} 754.5n {vddd} 754.7n 0)
VTQS    TQS 0 pwl(0 0 192n 0 192.2n {vddd} 223.25n {vddd} 223.45n 0 254.5n 0 254.7n {vddd} 
+ 410.75n {vddd} 410.95n 0 473.25n 0 473.45n {vddd} 567n {vddd} 567.2n 0 629.5n 0 629.7n {vddd} 
+ 723.25n {vddd} 723.45n 0)
* TEN rises before cycle 4
VTENS   TENS 0 pwl(0 0 124n 0 124.2n {ten*vddd})

* Looser than the default truncation control. At tt the fitted I-to-Q errors moved
* by 0.002% against reltol=1e-4 with default truncation, at a fifth of the CPU time.
* Reltol 2e-3 stopped runs with "timestep too small" at VREFP when the test bits
* switched the DAC's rails (with trtol 40 at ff and in 3 of 30 mismatch samples, with
* trtol 20 in 1 of 30), so the bench keeps the whole-modulator tolerances.
* The transient starts from the operating point that gmin stepping finds, with the
* test latches held low; the codes come from sources, so no other latch is free.
.ic v(xdac.tis)=0 v(xdac.tqs)=0

.option reltol=1e-3 trtol=20
.tran 0.2n 817n 0 1n

.control
save v(p1) v(p2) v(xip) v(xin) v(xqp) v(xqn) v(dih) v(dil) v(dqh) v(dql) v(ti) v(tq) v(ten) v(w1ip) v(w1in) v(w1qp) v(w1qn)
run
set wr_singlescale
set wr_vecnames
wrdata ratio.dat v(p1) v(p2) v(xip) v(xin) v(xqp) v(xqn) v(dih) v(dil) v(dqh) v(dql) v(ti) v(tq) v(ten) v(w1ip) v(w1in) v(w1qp) v(w1qn)
* one run only; batch mode would run the analysis a second time
quit
.endc
.end
