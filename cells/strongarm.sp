* ---------------------------------------------------------------------------
* strongarm.sp  double-tail latch comparator with SR output latch
* ---------------------------------------------------------------------------
* The input common mode (0.9 V) leaves too little headroom at 1.08 V for a
* StrongARM stack: its input pair drops into triode before the latch fires, so
* latch mismatch reached the input almost unattenuated (about 4.5 mV sigma in
* Monte Carlo). The first stage here integrates on its own drain nodes and the
* latch sees that gain, so the latch mismatch is divided by about five.
*
* Offset (Pelgrom, sg13g2_moslv_mismatch.lib, one sigma per device):
*   A_VT = 3.9 mV um (nmos), 2.2 mV um (pmos), current factor 0.5 / 0.33 % um,
*   plus 2 nm length and 4 nm width spread.
*   Input pair 40u/0.5u: sqrt(2)*3.9/sqrt(20) = 1.23 mV, 1.29 mV with beta.
*   Latch devices, referred through the first-stage gain from simulated
*   sensitivities at tt: XM5/XM6 1.25 mV, XMI1/XMI2 1.11 mV, rest below 0.3 mV.
*   Total about 2.1 mV sigma at tt. Monte Carlo with the kit's mismatch models
*   (tt, 40 samples) gave 1.93 mV.

.subckt strongarm VDDD VSS INP INN CKC Q QB

* ---------------------------------------------------------------------------
* First stage: integrating input pair
* ---------------------------------------------------------------------------
* The narrow tail limits the current so the pair runs near weak inversion
XMT1  tail  CKC   VSS   VSS   sg13_lv_nmos w=1.75u l=0.13u ng=1  ad=0.525p as=0.525p pd=4.1u  ps=4.1u   $ current-limiting tail
XM1   fn    INP   tail  VSS   sg13_lv_nmos w=40u   l=0.5u  ng=10 ad=7.6p   as=8.8p   pd=43.8u ps=52.4u  $ area for offset
XM2   fp    INN   tail  VSS   sg13_lv_nmos w=40u   l=0.5u  ng=10 ad=7.6p   as=8.8p   pd=43.8u ps=52.4u  $ area for offset
XMR1  fn    CKC   VDDD  VDDD  sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u
XMR2  fp    CKC   VDDD  VDDD  sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u

* ---------------------------------------------------------------------------
* Second stage: latch
* ---------------------------------------------------------------------------
* latch clock
XMCN  ckb   CKC   VSS   VSS   sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.6p   as=0.6p   pd=4.6u  ps=4.6u
XMCP  ckb   CKC   VDDD  VDDD  sg13_lv_pmos w=4u    l=0.13u ng=1  ad=1.2p   as=1.2p   pd=8.6u  ps=8.6u

* cross-coupled pair, outputs held low while fn and fp are high
XMT2  lt    ckb   VDDD  VDDD  sg13_lv_pmos w=16u   l=0.13u ng=1  ad=4.8p   as=4.8p   pd=32.6u ps=32.6u  $ strong, speed at ss
XM5   outp  outn  lt    VDDD  sg13_lv_pmos w=4u    l=0.2u  ng=1  ad=1.2p   as=1.2p   pd=8.6u  ps=8.6u   $ l=0.2u halves beta spread
XM6   outn  outp  lt    VDDD  sg13_lv_pmos w=4u    l=0.2u  ng=1  ad=1.2p   as=1.2p   pd=8.6u  ps=8.6u   $ l=0.2u halves beta spread
XM3   outp  outn  VSS   VSS   sg13_lv_nmos w=2u    l=0.3u  ng=1  ad=0.6p   as=0.6p   pd=4.6u  ps=4.6u   $ l=0.3u, most current near mid-rail at ss
XM4   outn  outp  VSS   VSS   sg13_lv_nmos w=2u    l=0.3u  ng=1  ad=0.6p   as=0.6p   pd=4.6u  ps=4.6u   $ l=0.3u, most current near mid-rail at ss
XMI1  outp  fn    VSS   VSS   sg13_lv_nmos w=7u    l=0.45u ng=1  ad=2.1p   as=2.1p   pd=14.6u ps=14.6u  $ wide, releases late for gain
XMI2  outn  fp    VSS   VSS   sg13_lv_nmos w=7u    l=0.45u ng=1  ad=2.1p   as=2.1p   pd=14.6u ps=14.6u  $ wide, releases late for gain

* ---------------------------------------------------------------------------
* SR output latch
* ---------------------------------------------------------------------------
* The latch nodes drive only inverters. Output transistors driven straight from
* the latch nodes loaded them by the held state and gave about 4 mV of hysteresis.
XMA1N setb  outp  VSS   VSS   sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u
XMA1P setb  outp  VDDD  VDDD  sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u
XMA2N rstb  outn  VSS   VSS   sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u
XMA2P rstb  outn  VDDD  VDDD  sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u
XMB1N set   setb  VSS   VSS   sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u
XMB1P set   setb  VDDD  VDDD  sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.45p  as=0.45p  pd=3.6u  ps=3.6u
XMB2N rst   rstb  VSS   VSS   sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u
XMB2P rst   rstb  VDDD  VDDD  sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.45p  as=0.45p  pd=3.6u  ps=3.6u

* output drivers, off during reset
XPQ   Q     setb  VDDD  VDDD  sg13_lv_pmos w=4u    l=0.13u ng=1  ad=1.2p   as=1.2p   pd=8.6u  ps=8.6u   $ about 30 fF load
XNQ   Q     rst   VSS   VSS   sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.6p   as=0.6p   pd=4.6u  ps=4.6u
XPQB  QB    rstb  VDDD  VDDD  sg13_lv_pmos w=4u    l=0.13u ng=1  ad=1.2p   as=1.2p   pd=8.6u  ps=8.6u   $ about 30 fF load
XNQB  QB    set   VSS   VSS   sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.6p   as=0.6p   pd=4.6u  ps=4.6u

* keeper, holds the decision through reset
XKPQ  Q     QB    VDDD  VDDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1  ad=0.09p  as=0.09p  pd=1.2u  ps=1.2u   $ weak, drivers overpower it
XKNQ  Q     QB    VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1  ad=0.09p  as=0.09p  pd=1.2u  ps=1.2u
XKPQB QB    Q     VDDD  VDDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1  ad=0.09p  as=0.09p  pd=1.2u  ps=1.2u
XKNQB QB    Q     VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1  ad=0.09p  as=0.09p  pd=1.2u  ps=1.2u

.ends strongarm
