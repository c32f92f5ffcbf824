* ---------------------------------------------------------------------------
* dac.sp  3-level feedback DAC and test injection
* ---------------------------------------------------------------------------

.subckt dac VDDD VSS VREFP VREFN P1D P1DB P2D P2DB TEN TI TQ
+ YIH YIHB YIL YILB YQH YQHB YQL YQLB
+ DIPA DIPB DINA DINB DQPA DQPB DQNA DQNB

* ---------------------------------------------------------------------------
* Injection levels
* ---------------------------------------------------------------------------
* Six equal segments from VREFP to VSS with VREFN on the second tap give
* LP = VREFP - (VREFP - VREFN)/4 and LN = VREFN/2, 0.15 V below each reference.
* The string draws 75 uA from VREFP and, at nominal references, none from VREFN.
* It is left undecoupled: 1.5 kOhm at LP into at most 8 units (0.3 pF) settles
* in about 0.5 ns, so no charge is carried from one cycle into the next.
XRS1     VREFP  LP     VSS rppd w=1u l=7.5u  $ 2 kOhm, a sixth of 12 kOhm
XRS2     LP     LPA    VSS rppd w=1u l=7.5u
XRS3     LPA    LPB    VSS rppd w=1u l=7.5u
XRS4     LPB    VREFN  VSS rppd w=1u l=7.5u
XRS5     VREFN  LN     VSS rppd w=1u l=7.5u
XRS6     LN     VSS    VSS rppd w=1u l=7.5u
XWLP     LP VSS cparasitic c=15f
XWLN     LN VSS cparasitic c=15f

* ---------------------------------------------------------------------------
* Test bits
* ---------------------------------------------------------------------------
* TI and TQ are launched on CLK rise; the latch takes them during P1D and holds
* them through P2, so T[n] is injected with the code of the same cycle. T = +1
* lowers the N side's rails and T = -1 the P side's, each only while TEN is high.
* TEN is a static mode pin: a change during P2 disturbs that one cycle.
XNLI     TI P1D TIS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ dynamic latch, held 16 ns
XPLI     TI P1DB TIS VDDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XINVI   TIB TIS VDDD VSS sg13g2_inv_1
XNDPI   DROPIPB TEN TIB VDDD VSS sg13g2_nand2_1
XIVPI   DROPIP DROPIPB VDDD VSS sg13g2_inv_1
XNDNI   DROPINB TEN TIS VDDD VSS sg13g2_nand2_1
XIVNI   DROPIN DROPINB VDDD VSS sg13g2_inv_1

XNLQ     TQ P1D TQS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ dynamic latch, held 16 ns
XPLQ     TQ P1DB TQS VDDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XINVQ   TQB TQS VDDD VSS sg13g2_inv_1
XNDPQ   DROPQPB TEN TQB VDDD VSS sg13g2_nand2_1
XIVPQ   DROPQP DROPQPB VDDD VSS sg13g2_inv_1
XNDNQ   DROPQNB TEN TQS VDDD VSS sg13g2_nand2_1
XIVNQ   DROPQN DROPQNB VDDD VSS sg13g2_inv_1

* ---------------------------------------------------------------------------
* Reference rails, one pair a side
* ---------------------------------------------------------------------------
* Each side's two reference inverters hang from its own rails, which are VREFP and
* VREFN unless that side is lowered. Lowering all 4 units of one side by 0.15 V is a
* quarter LSB, so T passes through the same units and switches as Y and takes the
* DAC's gain. One side of each path is lowered every cycle with TEN high, so each
* path also moves 23 fC of common-mode charge. The right-plate reset returns it from
* VCMI in P1 (1.5 uA for both paths), and the summing nodes settle about 14 mV lower.
* Every PMOS of the rails, reference inverters and pass gates sits in an n-well on
* VREFP, so a host that gates VDDD and keeps its references draws no current from
* VREFP through their source junctions (1.7 mA at tt with the wells on VDDD). Their
* gates still swing to VDDD, at least 0.18 V above the well, so they turn off, and
* the plates stay within the well except for an input driven past full scale.
XSHIP    RHIP DROPIP VREFP VREFP sg13_lv_pmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u  $ feeds 4 units, a third of the inverter's resistance
XTHIP    RHIP DROPIPB LP VREFP sg13_lv_pmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u
XSLIP    RLIP DROPIPB VREFN VSS sg13_lv_nmos w=3u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
XTLIP    RLIP DROPIP LN VSS sg13_lv_nmos w=3u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
XWHIP    RHIP VSS cparasitic c=3f
XWLIP    RLIP VSS cparasitic c=3f
XSHIN    RHIN DROPIN VREFP VREFP sg13_lv_pmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u  $ feeds 4 units, a third of the inverter's resistance
XTHIN    RHIN DROPINB LP VREFP sg13_lv_pmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u
XSLIN    RLIN DROPINB VREFN VSS sg13_lv_nmos w=3u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
XTLIN    RLIN DROPIN LN VSS sg13_lv_nmos w=3u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
XWHIN    RHIN VSS cparasitic c=3f
XWLIN    RLIN VSS cparasitic c=3f
XSHQP    RHQP DROPQP VREFP VREFP sg13_lv_pmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u  $ feeds 4 units, a third of the inverter's resistance
XTHQP    RHQP DROPQPB LP VREFP sg13_lv_pmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u
XSLQP    RLQP DROPQPB VREFN VSS sg13_lv_nmos w=3u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
XTLQP    RLQP DROPQP LN VSS sg13_lv_nmos w=3u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
XWHQP    RHQP VSS cparasitic c=3f
XWLQP    RLQP VSS cparasitic c=3f
XSHQN    RHQN DROPQN VREFP VREFP sg13_lv_pmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u  $ feeds 4 units, a third of the inverter's resistance
XTHQN    RHQN DROPQNB LP VREFP sg13_lv_pmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u
XSLQN    RLQN DROPQNB VREFN VSS sg13_lv_nmos w=3u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
XTLQN    RLQN DROPQN LN VSS sg13_lv_nmos w=3u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u
XWHQN    RHQN VSS cparasitic c=3f
XWLQN    RLQN VSS cparasitic c=3f

* ---------------------------------------------------------------------------
* Thermometer bits to reference levels
* ---------------------------------------------------------------------------
* Each bit drives its own half of the unit array, so the three levels need no decoder.
* The levels follow the latched bits, so a plate can see the old level for the few
* hundred picoseconds between P2D rising and the decision; the loop only needs the final charge.
XMUIPA   MIPA YIHB RHIP VREFP sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ reference inverter
XMDIPA   MIPA YIHB RLIP VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XNIPA    MIPA P2D DIPA VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ 2 units, 0.15 V to 0.9 V
XPIPA    MIPA P2DB DIPA VREFP sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XWIPA    MIPA VSS cparasitic c=3f
XMUINA   MINA YIH RHIN VREFP sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ reference inverter
XMDINA   MINA YIH RLIN VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XNINA    MINA P2D DINA VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ 2 units, 0.15 V to 0.9 V
XPINA    MINA P2DB DINA VREFP sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XWINA    MINA VSS cparasitic c=3f
XMUIPB   MIPB YILB RHIP VREFP sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ reference inverter
XMDIPB   MIPB YILB RLIP VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XNIPB    MIPB P2D DIPB VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ 2 units, 0.15 V to 0.9 V
XPIPB    MIPB P2DB DIPB VREFP sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XWIPB    MIPB VSS cparasitic c=3f
XMUINB   MINB YIL RHIN VREFP sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ reference inverter
XMDINB   MINB YIL RLIN VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XNINB    MINB P2D DINB VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ 2 units, 0.15 V to 0.9 V
XPINB    MINB P2DB DINB VREFP sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XWINB    MINB VSS cparasitic c=3f
XMUQPA   MQPA YQHB RHQP VREFP sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ reference inverter
XMDQPA   MQPA YQHB RLQP VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XNQPA    MQPA P2D DQPA VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ 2 units, 0.15 V to 0.9 V
XPQPA    MQPA P2DB DQPA VREFP sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XWQPA    MQPA VSS cparasitic c=3f
XMUQNA   MQNA YQH RHQN VREFP sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ reference inverter
XMDQNA   MQNA YQH RLQN VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XNQNA    MQNA P2D DQNA VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ 2 units, 0.15 V to 0.9 V
XPQNA    MQNA P2DB DQNA VREFP sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XWQNA    MQNA VSS cparasitic c=3f
XMUQPB   MQPB YQLB RHQP VREFP sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ reference inverter
XMDQPB   MQPB YQLB RLQP VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XNQPB    MQPB P2D DQPB VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ 2 units, 0.15 V to 0.9 V
XPQPB    MQPB P2DB DQPB VREFP sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XWQPB    MQPB VSS cparasitic c=3f
XMUQNB   MQNB YQL RHQN VREFP sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ reference inverter
XMDQNB   MQNB YQL RLQN VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XNQNB    MQNB P2D DQNB VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ 2 units, 0.15 V to 0.9 V
XPQNB    MQNB P2DB DQNB VREFP sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XWQNB    MQNB VSS cparasitic c=3f

.ends dac
