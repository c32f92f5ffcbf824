* front.sp  clock, bias, first integrator and DAC

.include ../cells/clkgen.sp
.include ../cells/bias.sp
.include ../cells/ota.sp
.include ../cells/dac.sp
.include ../cells/cint1.sp

XCLK    VDDD 0 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB CKC clkgen
XBIAS   VDDA 0 IBIAS VCMI VBP VBPC VBNC VBN bias
XINT1   VDDA 0 VCM VCMI VBP VBPC VBNC VBN P1 P1B P1D P1DB P2 P2B P2D P2DB
+ XIP XIN XQP XQN DIPA DIPB DINA DINB DQPA DQPB DQNA DQNB
+ W1IP W1IN W1QP W1QN SW1IP SW1IN SW1QP SW1QN cint1
XDAC    VDDD 0 VREFP VREFN P1D P1DB P2D P2DB TEN TI TQ
+ DIH DIHB DIL DILB DQH DQHB DQL DQLB
+ DIPA DIPB DINA DINB DQPA DQPB DQNA DQNB dac

* bench logic for one DAC bit, with its complement and source impedance
.subckt benchbit source bit bitb
BB      sourceb 0 V={vddd} - v(source)
RB      source bit 100
RBB     sourceb bitb 100
.ends benchbit

RCLK    CLKS CLK 100
RXIP    XIPS XIP 1k
RXIN    XINS XIN 1k
RXQP    XQPS XQP 1k
RXQN    XQNS XQN 1k

* reference decoupling and clock wire loads as in the top
XCREFP  VREFP 0 cap_cmim w=20u l=20u
XCREFN  VREFN 0 cap_cmim w=20u l=20u
XCVCM   VCM 0 cap_cmim w=20u l=20u
XWP1     P1 0 cparasitic c=60f
XWP1B    P1B 0 cparasitic c=40f
XWP1D    P1D 0 cparasitic c=80f
XWP1DB   P1DB 0 cparasitic c=80f
XWP2     P2 0 cparasitic c=60f
XWP2B    P2B 0 cparasitic c=40f
XWP2D    P2D 0 cparasitic c=80f
XWP2DB   P2DB 0 cparasitic c=80f
XWCKC    CKC 0 cparasitic c=30f
