* ---------------------------------------------------------------------------
* cint2.sp  second complex integrator, I and Q paths
* ---------------------------------------------------------------------------

.subckt cint2 VDDA VSS VCM VCMI VBP VBPC VBNC VBN P1 P1B P1D P1DB P2 P2B P2D P2DB
+ SW1IP SW1IN SW1QP SW1QN W2IP W2IN W2QP W2QN SW2IP SW2IN SW2QP SW2QN

* ---------------------------------------------------------------------------
* OTAs
* ---------------------------------------------------------------------------
XOTAI   VDDA VSS SIN SIP W2IP W2IN VCM VBP VBPC VBNC VBN P1 P1B P2 P2B ota
XOTAQ   VDDA VSS SQN SQP W2QP W2QN VCM VBP VBPC VBNC VBN P1 P1B P2 P2B ota

* ---------------------------------------------------------------------------
* IP side
* ---------------------------------------------------------------------------
* integrating, 4 units
XCIIP1  SIP W2IP cap_cmim w=5u l=5u
XCIIP2  SIP W2IP cap_cmim w=5u l=5u
XCIIP3  SIP W2IP cap_cmim w=5u l=5u
XCIIP4  SIP W2IP cap_cmim w=5u l=5u
* input from the first integrator, 2 units
XCSIP1  RIP SW1IP cap_cmim w=5u l=5u
XCSIP2  RIP SW1IP cap_cmim w=5u l=5u
* self, 4 units, crossed so d = -1
XCDIP1  RIP SW2IN cap_cmim w=5u l=5u
XCDIP2  RIP SW2IN cap_cmim w=5u l=5u
XCDIP3  RIP SW2IN cap_cmim w=5u l=5u
XCDIP4  RIP SW2IN cap_cmim w=5u l=5u
* cross, 4 units
XCCIP1  RIP SW2QN cap_cmim w=5u l=5u
XCCIP2  RIP SW2QN cap_cmim w=5u l=5u
XCCIP3  RIP SW2QN cap_cmim w=5u l=5u
XCCIP4  RIP SW2QN cap_cmim w=5u l=5u
* right-plate switches
XMRIP    RIP P1 VCMI VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ half the charge of cint1
XMSIP    RIP P2 SIP VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* wire loads
XWSIP    SIP VSS cparasitic c=4f
XWRIP    RIP VSS cparasitic c=8f
XWOIP    W2IP VSS cparasitic c=15f

* ---------------------------------------------------------------------------
* IN side
* ---------------------------------------------------------------------------
* integrating, 4 units
XCIIN1  SIN W2IN cap_cmim w=5u l=5u
XCIIN2  SIN W2IN cap_cmim w=5u l=5u
XCIIN3  SIN W2IN cap_cmim w=5u l=5u
XCIIN4  SIN W2IN cap_cmim w=5u l=5u
* input from the first integrator, 2 units
XCSIN1  RIN SW1IN cap_cmim w=5u l=5u
XCSIN2  RIN SW1IN cap_cmim w=5u l=5u
* self, 4 units, crossed so d = -1
XCDIN1  RIN SW2IP cap_cmim w=5u l=5u
XCDIN2  RIN SW2IP cap_cmim w=5u l=5u
XCDIN3  RIN SW2IP cap_cmim w=5u l=5u
XCDIN4  RIN SW2IP cap_cmim w=5u l=5u
* cross, 4 units
XCCIN1  RIN SW2QP cap_cmim w=5u l=5u
XCCIN2  RIN SW2QP cap_cmim w=5u l=5u
XCCIN3  RIN SW2QP cap_cmim w=5u l=5u
XCCIN4  RIN SW2QP cap_cmim w=5u l=5u
* right-plate switches
XMRIN    RIN P1 VCMI VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ half the charge of cint1
XMSIN    RIN P2 SIN VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* wire loads
XWSIN    SIN VSS cparasitic c=4f
XWRIN    RIN VSS cparasitic c=8f
XWOIN    W2IN VSS cparasitic c=15f

* ---------------------------------------------------------------------------
* QP side
* ---------------------------------------------------------------------------
* integrating, 4 units
XCIQP1  SQP W2QP cap_cmim w=5u l=5u
XCIQP2  SQP W2QP cap_cmim w=5u l=5u
XCIQP3  SQP W2QP cap_cmim w=5u l=5u
XCIQP4  SQP W2QP cap_cmim w=5u l=5u
* input from the first integrator, 2 units
XCSQP1  RQP SW1QP cap_cmim w=5u l=5u
XCSQP2  RQP SW1QP cap_cmim w=5u l=5u
* self, 4 units, crossed so d = -1
XCDQP1  RQP SW2QN cap_cmim w=5u l=5u
XCDQP2  RQP SW2QN cap_cmim w=5u l=5u
XCDQP3  RQP SW2QN cap_cmim w=5u l=5u
XCDQP4  RQP SW2QN cap_cmim w=5u l=5u
* cross, 4 units
XCCQP1  RQP SW2IP cap_cmim w=5u l=5u
XCCQP2  RQP SW2IP cap_cmim w=5u l=5u
XCCQP3  RQP SW2IP cap_cmim w=5u l=5u
XCCQP4  RQP SW2IP cap_cmim w=5u l=5u
* right-plate switches
XMRQP    RQP P1 VCMI VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ half the charge of cint1
XMSQP    RQP P2 SQP VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* wire loads
XWSQP    SQP VSS cparasitic c=4f
XWRQP    RQP VSS cparasitic c=8f
XWOQP    W2QP VSS cparasitic c=15f

* ---------------------------------------------------------------------------
* QN side
* ---------------------------------------------------------------------------
* integrating, 4 units
XCIQN1  SQN W2QN cap_cmim w=5u l=5u
XCIQN2  SQN W2QN cap_cmim w=5u l=5u
XCIQN3  SQN W2QN cap_cmim w=5u l=5u
XCIQN4  SQN W2QN cap_cmim w=5u l=5u
* input from the first integrator, 2 units
XCSQN1  RQN SW1QN cap_cmim w=5u l=5u
XCSQN2  RQN SW1QN cap_cmim w=5u l=5u
* self, 4 units, crossed so d = -1
XCDQN1  RQN SW2QP cap_cmim w=5u l=5u
XCDQN2  RQN SW2QP cap_cmim w=5u l=5u
XCDQN3  RQN SW2QP cap_cmim w=5u l=5u
XCDQN4  RQN SW2QP cap_cmim w=5u l=5u
* cross, 4 units
XCCQN1  RQN SW2IN cap_cmim w=5u l=5u
XCCQN2  RQN SW2IN cap_cmim w=5u l=5u
XCCQN3  RQN SW2IN cap_cmim w=5u l=5u
XCCQN4  RQN SW2IN cap_cmim w=5u l=5u
* right-plate switches
XMRQN    RQN P1 VCMI VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ half the charge of cint1
XMSQN    RQN P2 SQN VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* wire loads
XWSQN    SQN VSS cparasitic c=4f
XWRQN    RQN VSS cparasitic c=8f
XWOQN    W2QN VSS cparasitic c=15f

* ---------------------------------------------------------------------------
* Output sampling for the self, cross and quantizer branches
* ---------------------------------------------------------------------------
* each node drives 24 units: cint2 self and cross, quantizer
XBW2IP   VDDA VSS P1D P1DB W2IP GW2IP bootsw
XBW2IN   VDDA VSS P1D P1DB W2IN GW2IN bootsw
XBW2QP   VDDA VSS P1D P1DB W2QP GW2QP bootsw
XBW2QN   VDDA VSS P1D P1DB W2QN GW2QN bootsw
* The drawn bootstraps carry no wire loads or well. Their loads sit here, on
* the inner plates by hierarchical name, as the stress at the rising edge
* depends on the capacitance of BOT.
XWTBW2IP  XBW2IP.TOP VSS cparasitic c=6f
XWBBW2IP  XBW2IP.BOT VSS cparasitic c=8f
XWGBW2IP  GW2IP VSS cparasitic c=4f
XWIBW2IP  XBW2IP.BOT VDDA cparasitic c=15f
XWTBW2IN  XBW2IN.TOP VSS cparasitic c=6f
XWBBW2IN  XBW2IN.BOT VSS cparasitic c=8f
XWGBW2IN  GW2IN VSS cparasitic c=4f
XWIBW2IN  XBW2IN.BOT VDDA cparasitic c=15f
XWTBW2QP  XBW2QP.TOP VSS cparasitic c=6f
XWBBW2QP  XBW2QP.BOT VSS cparasitic c=8f
XWGBW2QP  GW2QP VSS cparasitic c=4f
XWIBW2QP  XBW2QP.BOT VDDA cparasitic c=15f
XWTBW2QN  XBW2QN.TOP VSS cparasitic c=6f
XWBBW2QN  XBW2QN.BOT VSS cparasitic c=8f
XWGBW2QN  GW2QN VSS cparasitic c=4f
XWIBW2QN  XBW2QN.BOT VDDA cparasitic c=15f
XNOW2IP  W2IP GW2IP SW2IP VSS sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u  $ 0.9 pF; 210 Ohm at ss, -20 C
XNOW2IN  W2IN GW2IN SW2IN VSS sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u
XNOW2QP  W2QP GW2QP SW2QP VSS sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u
XNOW2QN  W2QN GW2QN SW2QN VSS sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u
XBVW2    VDDA VSS P2D P2DB VCM P2DV bootvcm
XWTBVW2   XBVW2.TOP VSS cparasitic c=12f
XWBBVW2   XBVW2.BOT VSS cparasitic c=15f
XWPBVW2   P2DV VSS cparasitic c=15f
XWIBVW2   XBVW2.BOT VDDA cparasitic c=25f
XNVW2IP  SW2IP P2DV VCM VSS sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u  $ 0.9 pF; 220 Ohm at VCM at ss, -20 C
XNVW2IN  SW2IN P2DV VCM VSS sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u
XNVW2QP  SW2QP P2DV VCM VSS sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u
XNVW2QN  SW2QN P2DV VCM VSS sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u
XWSW2IP  SW2IP VSS cparasitic c=20f
XWSW2IN  SW2IN VSS cparasitic c=20f
XWSW2QP  SW2QP VSS cparasitic c=20f
XWSW2QN  SW2QN VSS cparasitic c=20f

.ends cint2
