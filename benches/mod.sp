* mod.sp  whole modulator, -6 dBFS complex tone at 8.25 MHz, TEN low

.include tone.sp

.control
save v(clk) v(yih) v(yil) v(yqh) v(yql) i(vvdda) i(vvddd) i(vrefps) i(vrefns) i(vvcms)
run
set wr_singlescale
set wr_vecnames
wrdata mod.dat v(clk) v(yih) v(yil) v(yqh) v(yql)
* one run only; batch mode would run the analysis a second time
quit
.endc
.end
