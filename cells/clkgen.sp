* ---------------------------------------------------------------------------
* clkgen.sp  two-phase non-overlapping clock generator
* ---------------------------------------------------------------------------

.subckt clkgen VDDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB CKC

* ---------------------------------------------------------------------------
* Clock input
* ---------------------------------------------------------------------------
* The phase-2 gate sees the clock six inverters later than the phase-1 gate.
* P2 then ends later after the rising clock edge and stays high at least
* 14.6 ns at the slow corner, at the cost of a shorter P1.

xclk_n    clk_n     CLK       VDDD VSS sg13g2_inv_1
xclk_p1   clk_p1    clk_n     VDDD VSS sg13g2_inv_2
xdly0     clk_dly0  clk_n     VDDD VSS sg13g2_inv_1
xdly1     clk_dly1  clk_dly0  VDDD VSS sg13g2_inv_1
xdly2     clk_dly2  clk_dly1  VDDD VSS sg13g2_inv_1
xdly3     clk_dly3  clk_dly2  VDDD VSS sg13g2_inv_1
xdly4     clk_dly4  clk_dly3  VDDD VSS sg13g2_inv_1
xdly5     clk_p2    clk_dly4  VDDD VSS sg13g2_inv_1

* ---------------------------------------------------------------------------
* Phase 1
* ---------------------------------------------------------------------------
* Each gap is set by a poly RC ladder that branches off ahead of the
* delayed-phase drivers. The driver delays then cancel out of the
* non-overlap, which tracks the resistors instead of the MOS corner. The gap
* is timed rather than handshaked, so a delayed-phase load far above 500 fF
* eats into it.

* gate, P1 = CLK and not P2 after the RC delay
xp1_na    p1_n      p1_fb_in  p1_stack  VSS  sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u
xp1_nb    p1_stack  clk_p1    VSS       VSS  sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u
xp1_pa    p1_n      p1_fb_in  VDDD      VDDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u
xp1_pb    p1_n      clk_p1    VDDD      VDDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u

* phase and complement
xp1       P1        p1_n      VDDD VSS sg13g2_inv_16
xp1_buf   p1_buf    p1_n      VDDD VSS sg13g2_inv_4
xp1b      P1B       p1_buf    VDDD VSS sg13g2_inv_4

* delayed phase
xp1d_r    p1_buf    p1d_ramp  VSS  rppd     w=0.5u l=11u    $ 5.7 kOhm
xp1d_c    p1d_ramp  VSS       cap_cmim w=2.5u l=2.5u
xp1d_pre  p1d_n     p1d_ramp  VDDD VSS sg13g2_inv_8
xp1d      P1D       p1d_n     VDDD VSS sg13g2_inv_16

* delayed complement, shorter RC because it starts one stage earlier
xp1db_r   p1_n      p1db_ramp VSS  rppd     w=0.5u l=7.5u   $ 3.9 kOhm
xp1db_c   p1db_ramp VSS       cap_cmim w=2.5u l=2.5u
xp1db_pre p1db_n    p1db_ramp VDDD VSS sg13g2_inv_4
xp1db     P1DB      p1db_n    VDDD VSS sg13g2_inv_16

* non-overlap delay to phase 2
xp1_fb_r  p1db_ramp p2_fb_in  VSS  rppd     w=0.5u l=33u    $ 17 kOhm
xp1_fb_c  p2_fb_in  VSS       cap_cmim w=2.8u l=2.8u

* ---------------------------------------------------------------------------
* Phase 2
* ---------------------------------------------------------------------------

* gate, P2 = not CLK and not P1 after the RC delay
xp2_na    p2_n      p2_fb_in  p2_stack  VSS  sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u
xp2_nb    p2_stack  clk_p2    VSS       VSS  sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u
xp2_pa    p2_n      p2_fb_in  VDDD      VDDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u
xp2_pb    p2_n      clk_p2    VDDD      VDDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u

* phase and complement
xp2       P2        p2_n      VDDD VSS sg13g2_inv_16
xp2_buf   p2_buf    p2_n      VDDD VSS sg13g2_inv_4
xp2b      P2B       p2_buf    VDDD VSS sg13g2_inv_4

* delayed phase
xp2d_r    p2_buf    p2d_ramp  VSS  rppd     w=0.5u l=11u    $ 5.7 kOhm
xp2d_c    p2d_ramp  VSS       cap_cmim w=2.5u l=2.5u
xp2d_pre  p2d_n     p2d_ramp  VDDD VSS sg13g2_inv_8
xp2d      P2D       p2d_n     VDDD VSS sg13g2_inv_16

* delayed complement
xp2db_r   p2_n      p2db_ramp VSS  rppd     w=0.5u l=7.5u   $ 3.9 kOhm
xp2db_c   p2db_ramp VSS       cap_cmim w=2.5u l=2.5u
xp2db_pre p2db_n    p2db_ramp VDDD VSS sg13g2_inv_4
xp2db     P2DB      p2db_n    VDDD VSS sg13g2_inv_16

* non-overlap delay to phase 1
xp2_fb_r  p2db_ramp p1_fb_in  VSS  rppd     w=0.5u l=33u    $ 17 kOhm
xp2_fb_c  p1_fb_in  VSS       cap_cmim w=2.8u l=2.8u

* ---------------------------------------------------------------------------
* Comparator clock
* ---------------------------------------------------------------------------
* CKC = not (P1 or CLK). It rises on the falling P1 and drops with the
* rising CLK, well before the next P1.

xckc_pa   ckc_stack P1        VDDD      VDDD sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.4p  as=2.4p  pd=16.6u ps=16.6u  $ series pull-up for 90 fF
xckc_pb   CKC       clk_p1    ckc_stack VDDD sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.4p  as=2.4p  pd=16.6u ps=16.6u
xckc_na   CKC       P1        VSS       VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u  ps=3.6u
xckc_nb   CKC       clk_p1    VSS       VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u  ps=3.6u

.ends clkgen
