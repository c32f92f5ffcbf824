* ---------------------------------------------------------------------------
* strongarm.sp  PMOS-input StrongARM latch with SR output latch
* ---------------------------------------------------------------------------
* The summing nodes are reset near VREFN, where a PMOS pair keeps its headroom
* at 1.08 V. The latch evaluates from the rising CKC until P2D rises and is
* reset in P2, so the reset kick on the floating summing nodes is restored by
* their own reset switch before the next sampling phase.

.subckt strongarm VDDD VSS INP INN CKC P2DB Q QB

* ---------------------------------------------------------------------------
* Clock, low while evaluating
* ---------------------------------------------------------------------------
XMGP1 ckb    CKC    VDDD   VDDD sg13_lv_pmos w=4u  l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMGP2 ckb    P2DB   VDDD   VDDD sg13_lv_pmos w=4u  l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMGN1 ckb    CKC    ckm    VSS  sg13_lv_nmos w=6u  l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u  $ series pair, fast fall fires the latch
XMGN2 ckm    P2DB   VSS    VSS  sg13_lv_nmos w=6u  l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u

* ---------------------------------------------------------------------------
* Tail and input pair
* ---------------------------------------------------------------------------
* Each half is two instances, because the kit draws its length spread once per
* instance whatever the size.
XMT   tail   ckb    VDDD   VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMP1  dn     INP    tail   VDDD sg13_lv_pmos w=10u l=0.5u  ng=2 ad=1.9p  as=3.4p  pd=10.8u ps=21.4u  $ area for offset
XMP2  dn     INP    tail   VDDD sg13_lv_pmos w=10u l=0.5u  ng=2 ad=1.9p  as=3.4p  pd=10.8u ps=21.4u  $ area for offset
XMN1  dp     INN    tail   VDDD sg13_lv_pmos w=10u l=0.5u  ng=2 ad=1.9p  as=3.4p  pd=10.8u ps=21.4u  $ area for offset
XMN2  dp     INN    tail   VDDD sg13_lv_pmos w=10u l=0.5u  ng=2 ad=1.9p  as=3.4p  pd=10.8u ps=21.4u  $ area for offset

* ---------------------------------------------------------------------------
* Latch, ap rises when INP is above INN
* ---------------------------------------------------------------------------
XMXP1 ap     an     dp     VDDD sg13_lv_pmos w=6u  l=0.15u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMXP2 an     ap     dn     VDDD sg13_lv_pmos w=6u  l=0.15u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMXN1 ap     an     VSS    VSS  sg13_lv_nmos w=4u  l=0.15u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMXN2 an     ap     VSS    VSS  sg13_lv_nmos w=4u  l=0.15u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* reset to ground
XMRD1 dp     ckb    VSS    VSS  sg13_lv_nmos w=1u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRD2 dn     ckb    VSS    VSS  sg13_lv_nmos w=1u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRA1 ap     ckb    VSS    VSS  sg13_lv_nmos w=1u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRA2 an     ckb    VSS    VSS  sg13_lv_nmos w=1u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---------------------------------------------------------------------------
* SR output latch
* ---------------------------------------------------------------------------
* The latch nodes drive only inverters. NOR gates on them loaded the two nodes
* by the held state and decided against 1 mV at ff, -20 C.
XMIN1 setb   ap     VSS    VSS  sg13_lv_nmos w=2u  l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ low threshold, switches early
XMIP1 setb   ap     VDDD   VDDD sg13_lv_pmos w=1u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN2 rstb   an     VSS    VSS  sg13_lv_nmos w=2u  l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ low threshold, switches early
XMIP2 rstb   an     VDDD   VDDD sg13_lv_pmos w=1u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* NAND latch, holds while both latch nodes are reset
XMSP1 Q      setb   VDDD   VDDD sg13_lv_pmos w=4u  l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ DAC reference inverter and 20 fF
XMSP2 Q      QB     VDDD   VDDD sg13_lv_pmos w=4u  l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSN1 Q      setb   qm     VSS  sg13_lv_nmos w=3u  l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMSN2 qm     QB     VSS    VSS  sg13_lv_nmos w=3u  l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMSP3 QB     rstb   VDDD   VDDD sg13_lv_pmos w=4u  l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ DAC reference inverter and 20 fF
XMSP4 QB     Q      VDDD   VDDD sg13_lv_pmos w=4u  l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSN3 QB     rstb   qbm    VSS  sg13_lv_nmos w=3u  l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMSN4 qbm    Q      VSS    VSS  sg13_lv_nmos w=3u  l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

.ends strongarm
