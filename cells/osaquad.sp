* ---------------------------------------------------------------------------
* osaquad.sp  second-order complex sigma-delta modulator
* ---------------------------------------------------------------------------

.include clkgen.sp
.include bootsw.sp
.include bootvcm.sp
.include bias.sp
.include ota.sp
.include strongarm.sp
.include dac.sp
.include cint1.sp
.include cint2.sp
.include quant.sp

.subckt osaquad VDDA VDDD VSS VCM VREFP VREFN IBIAS CLK XIP XIN XQP XQN TEN TI TQ
+ YIH YIL YQH YQL

* ---------------------------------------------------------------------------
* Clocks and bias
* ---------------------------------------------------------------------------
XCLK    VDDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB CKC clkgen
XBIAS   VDDA VSS IBIAS VCMI VBP VBPC VBNC VBN bias

* ---------------------------------------------------------------------------
* Loop filter
* ---------------------------------------------------------------------------
XINT1   VDDA VSS VCM VCMI VBP VBPC VBNC VBN P1 P1B P1D P1DB P2 P2B P2D P2DB
+ XIP XIN XQP XQN DIPA DIPB DINA DINB DQPA DQPB DQNA DQNB
+ W1IP W1IN W1QP W1QN SW1IP SW1IN SW1QP SW1QN cint1
XINT2   VDDA VSS VCM VCMI VBP VBPC VBNC VBN P1 P1B P1D P1DB P2 P2B P2D P2DB
+ SW1IP SW1IN SW1QP SW1QN W2IP W2IN W2QP W2QN SW2IP SW2IN SW2QP SW2QN cint2

* ---------------------------------------------------------------------------
* Quantizers
* ---------------------------------------------------------------------------
* VI = XI - 3.5 W1Q - 4 W2I and VQ = XQ + 3.5 W1I - 4 W2Q; the minus signs are crossed wires
XQUANTI VDDD VSS VCM VREFP VREFN P1D P1DB P2 P2B P2D P2DB CKC
+ XIP XIN SW1QN SW1QP SW2IN SW2IP YIH YIHB YIL YILB quant
XQUANTQ VDDD VSS VCM VREFP VREFN P1D P1DB P2 P2B P2D P2DB CKC
+ XQP XQN SW1IP SW1IN SW2QN SW2QP YQH YQHB YQL YQLB quant

* ---------------------------------------------------------------------------
* Feedback DAC
* ---------------------------------------------------------------------------
XDAC    VDDD VSS VREFP VREFN P1D P1DB P2D P2DB TEN TI TQ
+ YIH YIHB YIL YILB YQH YQHB YQL YQLB
+ DIPA DIPB DINA DINB DQPA DQPB DQNA DQNB dac

* ---------------------------------------------------------------------------
* Reference decoupling
* ---------------------------------------------------------------------------
XCREFP   VREFP VSS cap_cmim w=20u l=20u  $ 600 fF beside the 10 Ohm host feed
XCREFN   VREFN VSS cap_cmim w=20u l=20u  $ 600 fF beside the 10 Ohm host feed
XCVCM    VCM VSS cap_cmim w=20u l=20u  $ 600 fF beside the 10 Ohm host feed

* ---------------------------------------------------------------------------
* Clock wire loads
* ---------------------------------------------------------------------------
XWP1     P1 VSS cparasitic c=60f
XWP1B    P1B VSS cparasitic c=40f
XWP1D    P1D VSS cparasitic c=80f
XWP1DB   P1DB VSS cparasitic c=80f
XWP2     P2 VSS cparasitic c=60f
XWP2B    P2B VSS cparasitic c=40f
XWP2D    P2D VSS cparasitic c=80f
XWP2DB   P2DB VSS cparasitic c=80f
XWCKC    CKC VSS cparasitic c=30f

.ends osaquad
