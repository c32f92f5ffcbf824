* decide.sp  whole modulator with the quantizer's inputs and decisions saved

.include tone.sp

.control
save v(clk) v(xdut.ckc) v(xdut.p2) v(xdut.sw1in) v(xdut.sw1ip) v(xdut.sw1qn)
+ v(xdut.sw1qp) v(xdut.sw2in) v(xdut.sw2ip) v(xdut.sw2qn) v(xdut.sw2qp)
+ v(xdut.xquanti.sumhn) v(xdut.xquanti.sumhp) v(xdut.xquanti.sumln)
+ v(xdut.xquanti.sumlp) v(xdut.xquanti.sxn) v(xdut.xquanti.sxp) v(xdut.xquantq.sumhn)
+ v(xdut.xquantq.sumhp) v(xdut.xquantq.sumln) v(xdut.xquantq.sumlp) v(xdut.xquantq.sxn)
+ v(xdut.xquantq.sxp) v(yih) v(yil) v(yqh) v(yql) i(vvdda) i(vvddd) i(vrefps) i(vrefns)
+ i(vvcms)
run
set wr_singlescale
set wr_vecnames
wrdata decide.dat v(clk) v(xdut.ckc) v(xdut.p2) v(xdut.sw1in) v(xdut.sw1ip)
+ v(xdut.sw1qn) v(xdut.sw1qp) v(xdut.sw2in) v(xdut.sw2ip) v(xdut.sw2qn) v(xdut.sw2qp)
+ v(xdut.xquanti.sumhn) v(xdut.xquanti.sumhp) v(xdut.xquanti.sumln)
+ v(xdut.xquanti.sumlp) v(xdut.xquanti.sxn) v(xdut.xquanti.sxp) v(xdut.xquantq.sumhn)
+ v(xdut.xquantq.sumhp) v(xdut.xquantq.sumln) v(xdut.xquantq.sumlp) v(xdut.xquantq.sxn)
+ v(xdut.xquantq.sxp) v(yih) v(yil) v(yqh) v(yql)
* one run only; batch mode would run the analysis a second time
quit
.endc
.end
