* rig.sp  modulator blocks, the DAC bits left to the bench

.include front.sp
.include ../cells/strongarm.sp
.include ../cells/cint2.sp
.include ../cells/quant.sp

XINT2   VDDA 0 VCM VCMI VBP VBPC VBNC VBN P1 P1B P1D P1DB P2 P2B P2D P2DB
+ SW1IP SW1IN SW1QP SW1QN W2IP W2IN W2QP W2QN SW2IP SW2IN SW2QP SW2QN cint2

* quantizers as loads; their decisions are not fed back
XQUANTI VDDD 0 VCM VREFP VREFN P1D P1DB P2 P2B P2D P2DB CKC
+ XIP XIN SW1QN SW1QP SW2IN SW2IP YIH YIHB YIL YILB quant
XQUANTQ VDDD 0 VCM VREFP VREFN P1D P1DB P2 P2B P2D P2DB CKC
+ XQP XQN SW1IP SW1IN SW2QN SW2QP YQH YQHB YQL YQLB quant
