* ---------------------------------------------------------------------------
* cint1.sp  first complex integrator, I and Q paths
* ---------------------------------------------------------------------------

.subckt cint1 VDDA VSS VCM VCMI VBP VBPC VBNC VBN P1 P1B P1D P1DB P2 P2B P2D P2DB
+ XIP XIN XQP XQN DIPA DIPB DINA DINB DQPA DQPB DQNA DQNB
+ W1IP W1IN W1QP W1QN SW1IP SW1IN SW1QP SW1QN

* ---------------------------------------------------------------------------
* OTAs
* ---------------------------------------------------------------------------
XOTAI   VDDA VSS SIN SIP W1IP W1IN VCM VBP VBPC VBNC VBN P1 P1B P2 P2B ota
XOTAQ   VDDA VSS SQN SQP W1QP W1QN VCM VBP VBPC VBNC VBN P1 P1B P2 P2B ota

* ---------------------------------------------------------------------------
* IP side
* ---------------------------------------------------------------------------
* integrating, 8 units
XCIIP1  SIP W1IP cap_cmim w=5u l=5u
XCIIP2  SIP W1IP cap_cmim w=5u l=5u
XCIIP3  SIP W1IP cap_cmim w=5u l=5u
XCIIP4  SIP W1IP cap_cmim w=5u l=5u
XCIIP5  SIP W1IP cap_cmim w=5u l=5u
XCIIP6  SIP W1IP cap_cmim w=5u l=5u
XCIIP7  SIP W1IP cap_cmim w=5u l=5u
XCIIP8  SIP W1IP cap_cmim w=5u l=5u
* input, DAC and injection, 2 + 2 units
XCSIP1  RIP DIPA cap_cmim w=5u l=5u
XCSIP2  RIP DIPA cap_cmim w=5u l=5u
XCSIP3  RIP DIPB cap_cmim w=5u l=5u
XCSIP4  RIP DIPB cap_cmim w=5u l=5u
* self, 8 units, crossed so d = -1
XCDIP1  RIP SW1IN cap_cmim w=5u l=5u
XCDIP2  RIP SW1IN cap_cmim w=5u l=5u
XCDIP3  RIP SW1IN cap_cmim w=5u l=5u
XCDIP4  RIP SW1IN cap_cmim w=5u l=5u
XCDIP5  RIP SW1IN cap_cmim w=5u l=5u
XCDIP6  RIP SW1IN cap_cmim w=5u l=5u
XCDIP7  RIP SW1IN cap_cmim w=5u l=5u
XCDIP8  RIP SW1IN cap_cmim w=5u l=5u
* cross, 8 units
XCCIP1  RIP SW1QN cap_cmim w=5u l=5u
XCCIP2  RIP SW1QN cap_cmim w=5u l=5u
XCCIP3  RIP SW1QN cap_cmim w=5u l=5u
XCCIP4  RIP SW1QN cap_cmim w=5u l=5u
XCCIP5  RIP SW1QN cap_cmim w=5u l=5u
XCCIP6  RIP SW1QN cap_cmim w=5u l=5u
XCCIP7  RIP SW1QN cap_cmim w=5u l=5u
XCCIP8  RIP SW1QN cap_cmim w=5u l=5u
* right-plate switches
XMRIP    RIP P1 VCMI VSS sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ 20 units in 14 ns
XMSIP    RIP P2 SIP VSS sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ in the loop; 4u keeps its pole far above 1 GHz
* input sampling on the DAC halves, gates boosted above XIP
XBXIP    VDDA VSS P1D P1DB XIP GXIP bootsw
XNAIP    XIP GXIP DIPA VSS sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ 2 units; 350 Ohm at ss, -20 C
XNBIP    XIP GXIP DIPB VSS sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* ---------------------------------------------------------------------------
* IN side
* ---------------------------------------------------------------------------
* integrating, 8 units
XCIIN1  SIN W1IN cap_cmim w=5u l=5u
XCIIN2  SIN W1IN cap_cmim w=5u l=5u
XCIIN3  SIN W1IN cap_cmim w=5u l=5u
XCIIN4  SIN W1IN cap_cmim w=5u l=5u
XCIIN5  SIN W1IN cap_cmim w=5u l=5u
XCIIN6  SIN W1IN cap_cmim w=5u l=5u
XCIIN7  SIN W1IN cap_cmim w=5u l=5u
XCIIN8  SIN W1IN cap_cmim w=5u l=5u
* input, DAC and injection, 2 + 2 units
XCSIN1  RIN DINA cap_cmim w=5u l=5u
XCSIN2  RIN DINA cap_cmim w=5u l=5u
XCSIN3  RIN DINB cap_cmim w=5u l=5u
XCSIN4  RIN DINB cap_cmim w=5u l=5u
* self, 8 units, crossed so d = -1
XCDIN1  RIN SW1IP cap_cmim w=5u l=5u
XCDIN2  RIN SW1IP cap_cmim w=5u l=5u
XCDIN3  RIN SW1IP cap_cmim w=5u l=5u
XCDIN4  RIN SW1IP cap_cmim w=5u l=5u
XCDIN5  RIN SW1IP cap_cmim w=5u l=5u
XCDIN6  RIN SW1IP cap_cmim w=5u l=5u
XCDIN7  RIN SW1IP cap_cmim w=5u l=5u
XCDIN8  RIN SW1IP cap_cmim w=5u l=5u
* cross, 8 units
XCCIN1  RIN SW1QP cap_cmim w=5u l=5u
XCCIN2  RIN SW1QP cap_cmim w=5u l=5u
XCCIN3  RIN SW1QP cap_cmim w=5u l=5u
XCCIN4  RIN SW1QP cap_cmim w=5u l=5u
XCCIN5  RIN SW1QP cap_cmim w=5u l=5u
XCCIN6  RIN SW1QP cap_cmim w=5u l=5u
XCCIN7  RIN SW1QP cap_cmim w=5u l=5u
XCCIN8  RIN SW1QP cap_cmim w=5u l=5u
* right-plate switches
XMRIN    RIN P1 VCMI VSS sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ 20 units in 14 ns
XMSIN    RIN P2 SIN VSS sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ in the loop; 4u keeps its pole far above 1 GHz
* input sampling on the DAC halves, gates boosted above XIN
XBXIN    VDDA VSS P1D P1DB XIN GXIN bootsw
XNAIN    XIN GXIN DINA VSS sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ 2 units; 350 Ohm at ss, -20 C
XNBIN    XIN GXIN DINB VSS sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* ---------------------------------------------------------------------------
* QP side
* ---------------------------------------------------------------------------
* integrating, 8 units
XCIQP1  SQP W1QP cap_cmim w=5u l=5u
XCIQP2  SQP W1QP cap_cmim w=5u l=5u
XCIQP3  SQP W1QP cap_cmim w=5u l=5u
XCIQP4  SQP W1QP cap_cmim w=5u l=5u
XCIQP5  SQP W1QP cap_cmim w=5u l=5u
XCIQP6  SQP W1QP cap_cmim w=5u l=5u
XCIQP7  SQP W1QP cap_cmim w=5u l=5u
XCIQP8  SQP W1QP cap_cmim w=5u l=5u
* input, DAC and injection, 2 + 2 units
XCSQP1  RQP DQPA cap_cmim w=5u l=5u
XCSQP2  RQP DQPA cap_cmim w=5u l=5u
XCSQP3  RQP DQPB cap_cmim w=5u l=5u
XCSQP4  RQP DQPB cap_cmim w=5u l=5u
* self, 8 units, crossed so d = -1
XCDQP1  RQP SW1QN cap_cmim w=5u l=5u
XCDQP2  RQP SW1QN cap_cmim w=5u l=5u
XCDQP3  RQP SW1QN cap_cmim w=5u l=5u
XCDQP4  RQP SW1QN cap_cmim w=5u l=5u
XCDQP5  RQP SW1QN cap_cmim w=5u l=5u
XCDQP6  RQP SW1QN cap_cmim w=5u l=5u
XCDQP7  RQP SW1QN cap_cmim w=5u l=5u
XCDQP8  RQP SW1QN cap_cmim w=5u l=5u
* cross, 8 units
XCCQP1  RQP SW1IP cap_cmim w=5u l=5u
XCCQP2  RQP SW1IP cap_cmim w=5u l=5u
XCCQP3  RQP SW1IP cap_cmim w=5u l=5u
XCCQP4  RQP SW1IP cap_cmim w=5u l=5u
XCCQP5  RQP SW1IP cap_cmim w=5u l=5u
XCCQP6  RQP SW1IP cap_cmim w=5u l=5u
XCCQP7  RQP SW1IP cap_cmim w=5u l=5u
XCCQP8  RQP SW1IP cap_cmim w=5u l=5u
* right-plate switches
XMRQP    RQP P1 VCMI VSS sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ 20 units in 14 ns
XMSQP    RQP P2 SQP VSS sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ in the loop; 4u keeps its pole far above 1 GHz
* input sampling on the DAC halves, gates boosted above XQP
XBXQP    VDDA VSS P1D P1DB XQP GXQP bootsw
XNAQP    XQP GXQP DQPA VSS sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ 2 units; 350 Ohm at ss, -20 C
XNBQP    XQP GXQP DQPB VSS sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* ---------------------------------------------------------------------------
* QN side
* ---------------------------------------------------------------------------
* integrating, 8 units
XCIQN1  SQN W1QN cap_cmim w=5u l=5u
XCIQN2  SQN W1QN cap_cmim w=5u l=5u
XCIQN3  SQN W1QN cap_cmim w=5u l=5u
XCIQN4  SQN W1QN cap_cmim w=5u l=5u
XCIQN5  SQN W1QN cap_cmim w=5u l=5u
XCIQN6  SQN W1QN cap_cmim w=5u l=5u
XCIQN7  SQN W1QN cap_cmim w=5u l=5u
XCIQN8  SQN W1QN cap_cmim w=5u l=5u
* input, DAC and injection, 2 + 2 units
XCSQN1  RQN DQNA cap_cmim w=5u l=5u
XCSQN2  RQN DQNA cap_cmim w=5u l=5u
XCSQN3  RQN DQNB cap_cmim w=5u l=5u
XCSQN4  RQN DQNB cap_cmim w=5u l=5u
* self, 8 units, crossed so d = -1
XCDQN1  RQN SW1QP cap_cmim w=5u l=5u
XCDQN2  RQN SW1QP cap_cmim w=5u l=5u
XCDQN3  RQN SW1QP cap_cmim w=5u l=5u
XCDQN4  RQN SW1QP cap_cmim w=5u l=5u
XCDQN5  RQN SW1QP cap_cmim w=5u l=5u
XCDQN6  RQN SW1QP cap_cmim w=5u l=5u
XCDQN7  RQN SW1QP cap_cmim w=5u l=5u
XCDQN8  RQN SW1QP cap_cmim w=5u l=5u
* cross, 8 units
XCCQN1  RQN SW1IN cap_cmim w=5u l=5u
XCCQN2  RQN SW1IN cap_cmim w=5u l=5u
XCCQN3  RQN SW1IN cap_cmim w=5u l=5u
XCCQN4  RQN SW1IN cap_cmim w=5u l=5u
XCCQN5  RQN SW1IN cap_cmim w=5u l=5u
XCCQN6  RQN SW1IN cap_cmim w=5u l=5u
XCCQN7  RQN SW1IN cap_cmim w=5u l=5u
XCCQN8  RQN SW1IN cap_cmim w=5u l=5u
* right-plate switches
XMRQN    RQN P1 VCMI VSS sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ 20 units in 14 ns
XMSQN    RQN P2 SQN VSS sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ in the loop; 4u keeps its pole far above 1 GHz
* input sampling on the DAC halves, gates boosted above XQN
XBXQN    VDDA VSS P1D P1DB XQN GXQN bootsw
XNAQN    XQN GXQN DQNA VSS sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ 2 units; 350 Ohm at ss, -20 C
XNBQN    XQN GXQN DQNB VSS sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* ---------------------------------------------------------------------------
* Output sampling for the self, cross and next-stage branches
* ---------------------------------------------------------------------------
* each node drives 32 units: cint1 self and cross, cint2 input, quantizer
XBW1IP   VDDA VSS P1D P1DB W1IP GW1IP bootsw
XBW1IN   VDDA VSS P1D P1DB W1IN GW1IN bootsw
XBW1QP   VDDA VSS P1D P1DB W1QP GW1QP bootsw
XBW1QN   VDDA VSS P1D P1DB W1QN GW1QN bootsw
XNOW1IP  W1IP GW1IP SW1IP VSS sg13_lv_nmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ 1.2 pF; 160 Ohm at ss, -20 C
XNOW1IN  W1IN GW1IN SW1IN VSS sg13_lv_nmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u
XNOW1QP  W1QP GW1QP SW1QP VSS sg13_lv_nmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u
XNOW1QN  W1QN GW1QN SW1QN VSS sg13_lv_nmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u
* Plates return to VCM in P2. A shorted pair would float there and couple the
* quantizer's reset into the summing nodes, which then drift far from VCMI.
XBVW1    VDDA VSS P2D P2DB VCM P2DV bootvcm
XNVW1IP  SW1IP P2DV VCM VSS sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u  $ 1.2 pF; 220 Ohm at VCM at ss, -20 C
XNVW1IN  SW1IN P2DV VCM VSS sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u
XNVW1QP  SW1QP P2DV VCM VSS sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u
XNVW1QN  SW1QN P2DV VCM VSS sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u

.ends cint1
