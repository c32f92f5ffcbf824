* ---------------------------------------------------------------------------
* dac.sp  3-level feedback DAC and test injection
* ---------------------------------------------------------------------------

.subckt dac VDDD VSS VCM VREFP VREFN P1D P1DB P2D P2DB TEN TI TQ
+ YIH YIHB YIL YILB YQH YQHB YQL YQLB
+ DIPA DIPB DINA DINB DQPA DQPB DQNA DQNB DITP DITN DQTP DQTN

* ---------------------------------------------------------------------------
* Thermometer bits to reference levels
* ---------------------------------------------------------------------------
* Each bit drives its own half of the unit array, so the three levels need no decoder.
* The levels follow the latched bits, so a plate can see the old level for the few
* hundred picoseconds between P2D rising and the decision; the loop only needs the final charge.
XMUIPA   MIPA YIHB VREFP VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ reference inverter
XMDIPA   MIPA YIHB VREFN VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XNIPA    MIPA P2D DIPA VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ 2 units, 0.3 V and 0.9 V only
XPIPA    MIPA P2DB DIPA VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XWIPA    MIPA VSS cparasitic c=3f
XMUINA   MINA YIH VREFP VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ reference inverter
XMDINA   MINA YIH VREFN VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XNINA    MINA P2D DINA VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ 2 units, 0.3 V and 0.9 V only
XPINA    MINA P2DB DINA VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XWINA    MINA VSS cparasitic c=3f
XMUIPB   MIPB YILB VREFP VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ reference inverter
XMDIPB   MIPB YILB VREFN VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XNIPB    MIPB P2D DIPB VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ 2 units, 0.3 V and 0.9 V only
XPIPB    MIPB P2DB DIPB VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XWIPB    MIPB VSS cparasitic c=3f
XMUINB   MINB YIL VREFP VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ reference inverter
XMDINB   MINB YIL VREFN VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XNINB    MINB P2D DINB VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ 2 units, 0.3 V and 0.9 V only
XPINB    MINB P2DB DINB VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XWINB    MINB VSS cparasitic c=3f
XMUQPA   MQPA YQHB VREFP VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ reference inverter
XMDQPA   MQPA YQHB VREFN VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XNQPA    MQPA P2D DQPA VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ 2 units, 0.3 V and 0.9 V only
XPQPA    MQPA P2DB DQPA VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XWQPA    MQPA VSS cparasitic c=3f
XMUQNA   MQNA YQH VREFP VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ reference inverter
XMDQNA   MQNA YQH VREFN VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XNQNA    MQNA P2D DQNA VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ 2 units, 0.3 V and 0.9 V only
XPQNA    MQNA P2DB DQNA VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XWQNA    MQNA VSS cparasitic c=3f
XMUQPB   MQPB YQLB VREFP VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ reference inverter
XMDQPB   MQPB YQLB VREFN VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XNQPB    MQPB P2D DQPB VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ 2 units, 0.3 V and 0.9 V only
XPQPB    MQPB P2DB DQPB VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XWQPB    MQPB VSS cparasitic c=3f
XMUQNB   MQNB YQL VREFP VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ reference inverter
XMDQNB   MQNB YQL VREFN VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XNQNB    MQNB P2D DQNB VSS sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ 2 units, 0.3 V and 0.9 V only
XPQNB    MQNB P2DB DQNB VDDD sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XWQNB    MQNB VSS cparasitic c=3f

* ---------------------------------------------------------------------------
* Test injection, 1 unit a side
* ---------------------------------------------------------------------------
* TI and TQ are launched on CLK rise; the latch takes them during P1D and holds them
* through P2, so T[n] is injected with the code of the same cycle. The injection plate
* sits at VCM except in P2D with TEN high, so with TEN low it moves no charge.
XNANDEN ENB TEN P2D VDDD VSS sg13g2_nand2_1
XINVEN  EN ENB VDDD VSS sg13g2_inv_1

XNLI     TI P1D TIS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ dynamic latch, held 16 ns
XPLI     TI P1DB TIS VDDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XINVI1  TIB TIS VDDD VSS sg13g2_inv_1
XINVI2  TIR TIB VDDD VSS sg13g2_inv_1
* P plate
XMUEIP   DITPU ENB VREFP VDDD sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMUIP    DITP TIB DITPU VDDD sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ 1 unit, 0.3 V and 0.9 V only
XMDIP    DITP TIB DITPD VSS sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMDEIP   DITPD EN VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XNVIP    DITP ENB VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XPVIP    DITP EN VCM VDDD sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* N plate
XMUEIN   DITNU ENB VREFP VDDD sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMUIN    DITN TIR DITNU VDDD sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ 1 unit, 0.3 V and 0.9 V only
XMDIN    DITN TIR DITND VSS sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMDEIN   DITND EN VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XNVIN    DITN ENB VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XPVIN    DITN EN VCM VDDD sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u

XNLQ     TQ P1D TQS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ dynamic latch, held 16 ns
XPLQ     TQ P1DB TQS VDDD sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XINVQ1  TQB TQS VDDD VSS sg13g2_inv_1
XINVQ2  TQR TQB VDDD VSS sg13g2_inv_1
* P plate
XMUEQP   DQTPU ENB VREFP VDDD sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMUQP    DQTP TQB DQTPU VDDD sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ 1 unit, 0.3 V and 0.9 V only
XMDQP    DQTP TQB DQTPD VSS sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMDEQP   DQTPD EN VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XNVQP    DQTP ENB VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XPVQP    DQTP EN VCM VDDD sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* N plate
XMUEQN   DQTNU ENB VREFP VDDD sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMUQN    DQTN TQR DQTNU VDDD sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ 1 unit, 0.3 V and 0.9 V only
XMDQN    DQTN TQR DQTND VSS sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMDEQN   DQTND EN VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XNVQN    DQTN ENB VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XPVQN    DQTN EN VCM VDDD sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u

.ends dac
