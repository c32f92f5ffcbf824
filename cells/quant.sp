* ---------------------------------------------------------------------------
* quant.sp  3-level quantizer of one path
* ---------------------------------------------------------------------------

.subckt quant VDDD VSS VCM VREFP VREFN P1D P1DB P2 P2B P2D P2DB CKC
+ XP XN SW1P SW1N SW2P SW2N YH YHB YL YLB

* ---------------------------------------------------------------------------
* Input sampling
* ---------------------------------------------------------------------------
XBXP     VDDD VSS P1D P1DB XP GXP bootsw
XBXN     VDDD VSS P1D P1DB XN GXN bootsw
* The drawn bootstraps carry no wire loads or well. Their loads sit here, on
* the inner plates by hierarchical name, as the stress at the rising edge
* depends on the capacitance of BOT.
XWTBXP    XBXP.TOP VSS cparasitic c=6f
XWBBXP    XBXP.BOT VSS cparasitic c=8f
XWGBXP    GXP VSS cparasitic c=4f
XWIBXP    XBXP.BOT VDDD cparasitic c=15f
XWTBXN    XBXN.TOP VSS cparasitic c=6f
XWBBXN    XBXN.BOT VSS cparasitic c=8f
XWGBXN    GXN VSS cparasitic c=4f
XWIBXN    XBXN.BOT VDDD cparasitic c=15f
XNXP     XP GXP SXP VSS sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ 4 units; 320 Ohm at ss, -20 C
XNXN     XN GXN SXN VSS sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XBVQ     VDDD VSS P2D P2DB VCM P2DV bootvcm
XWTBVQ    XBVQ.TOP VSS cparasitic c=12f
XWBBVQ    XBVQ.BOT VSS cparasitic c=15f
XWPBVQ    P2DV VSS cparasitic c=15f
XWIBVQ    XBVQ.BOT VDDD cparasitic c=25f
XNXVP    SXP P2DV VCM VSS sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ 4 units; 330 Ohm at VCM at ss, -20 C
XNXVN    SXN P2DV VCM VSS sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* ---------------------------------------------------------------------------
* Threshold references
* ---------------------------------------------------------------------------
* THHI steps up by 0.3 V and THLO down by 0.3 V once P2D falls, after the
* summing nodes have opened on P2, and both stay driven until P2D rises. Released
* with P1D they took the comparator's kick through unequal switches and shifted
* the threshold by about 8 mV; the widths equalise the two paths. XMTH sits in a
* well on VREFP, as do the DAC's PMOS devices, so it cannot back-power VDDD.
XMTH     THHI P2D VREFP VREFP sg13_lv_pmos w=20u l=0.13u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u  $ about 200 Ohm, as XMTL
XMTL     THLO P2DB VREFN VSS sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u  $ about 200 Ohm
XNTHV    THHI P2DV VCM VSS sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XNTLV    THLO P2DV VCM VSS sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* ---------------------------------------------------------------------------
* Summing network of comparator H, X : W1 : W2 : threshold = 2 : 7 : 8 : 1
* ---------------------------------------------------------------------------
XCXHP1  SUMHP SXP cap_cmim w=5u l=5u
XCXHP2  SUMHP SXP cap_cmim w=5u l=5u
XCAHP1  SUMHP SW1P cap_cmim w=5u l=5u
XCAHP2  SUMHP SW1P cap_cmim w=5u l=5u
XCAHP3  SUMHP SW1P cap_cmim w=5u l=5u
XCAHP4  SUMHP SW1P cap_cmim w=5u l=5u
XCAHP5  SUMHP SW1P cap_cmim w=5u l=5u
XCAHP6  SUMHP SW1P cap_cmim w=5u l=5u
XCAHP7  SUMHP SW1P cap_cmim w=5u l=5u
XCBHP1  SUMHP SW2P cap_cmim w=5u l=5u
XCBHP2  SUMHP SW2P cap_cmim w=5u l=5u
XCBHP3  SUMHP SW2P cap_cmim w=5u l=5u
XCBHP4  SUMHP SW2P cap_cmim w=5u l=5u
XCBHP5  SUMHP SW2P cap_cmim w=5u l=5u
XCBHP6  SUMHP SW2P cap_cmim w=5u l=5u
XCBHP7  SUMHP SW2P cap_cmim w=5u l=5u
XCBHP8  SUMHP SW2P cap_cmim w=5u l=5u
XCTHP1  SUMHP THLO cap_cmim w=5u l=5u
XMRHP    SUMHP P2 VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ reset to 0.3 V, headroom for the PMOS pair
XWHP     SUMHP VSS cparasitic c=5f
XCXHN1  SUMHN SXN cap_cmim w=5u l=5u
XCXHN2  SUMHN SXN cap_cmim w=5u l=5u
XCAHN1  SUMHN SW1N cap_cmim w=5u l=5u
XCAHN2  SUMHN SW1N cap_cmim w=5u l=5u
XCAHN3  SUMHN SW1N cap_cmim w=5u l=5u
XCAHN4  SUMHN SW1N cap_cmim w=5u l=5u
XCAHN5  SUMHN SW1N cap_cmim w=5u l=5u
XCAHN6  SUMHN SW1N cap_cmim w=5u l=5u
XCAHN7  SUMHN SW1N cap_cmim w=5u l=5u
XCBHN1  SUMHN SW2N cap_cmim w=5u l=5u
XCBHN2  SUMHN SW2N cap_cmim w=5u l=5u
XCBHN3  SUMHN SW2N cap_cmim w=5u l=5u
XCBHN4  SUMHN SW2N cap_cmim w=5u l=5u
XCBHN5  SUMHN SW2N cap_cmim w=5u l=5u
XCBHN6  SUMHN SW2N cap_cmim w=5u l=5u
XCBHN7  SUMHN SW2N cap_cmim w=5u l=5u
XCBHN8  SUMHN SW2N cap_cmim w=5u l=5u
XCTHN1  SUMHN THHI cap_cmim w=5u l=5u
XMRHN    SUMHN P2 VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ reset to 0.3 V, headroom for the PMOS pair
XWHN     SUMHN VSS cparasitic c=5f

* ---------------------------------------------------------------------------
* Summing network of comparator L, X : W1 : W2 : threshold = 2 : 7 : 8 : 1
* ---------------------------------------------------------------------------
XCXLP1  SUMLP SXP cap_cmim w=5u l=5u
XCXLP2  SUMLP SXP cap_cmim w=5u l=5u
XCALP1  SUMLP SW1P cap_cmim w=5u l=5u
XCALP2  SUMLP SW1P cap_cmim w=5u l=5u
XCALP3  SUMLP SW1P cap_cmim w=5u l=5u
XCALP4  SUMLP SW1P cap_cmim w=5u l=5u
XCALP5  SUMLP SW1P cap_cmim w=5u l=5u
XCALP6  SUMLP SW1P cap_cmim w=5u l=5u
XCALP7  SUMLP SW1P cap_cmim w=5u l=5u
XCBLP1  SUMLP SW2P cap_cmim w=5u l=5u
XCBLP2  SUMLP SW2P cap_cmim w=5u l=5u
XCBLP3  SUMLP SW2P cap_cmim w=5u l=5u
XCBLP4  SUMLP SW2P cap_cmim w=5u l=5u
XCBLP5  SUMLP SW2P cap_cmim w=5u l=5u
XCBLP6  SUMLP SW2P cap_cmim w=5u l=5u
XCBLP7  SUMLP SW2P cap_cmim w=5u l=5u
XCBLP8  SUMLP SW2P cap_cmim w=5u l=5u
XCTLP1  SUMLP THHI cap_cmim w=5u l=5u
XMRLP    SUMLP P2 VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ reset to 0.3 V, headroom for the PMOS pair
XWLP     SUMLP VSS cparasitic c=5f
XCXLN1  SUMLN SXN cap_cmim w=5u l=5u
XCXLN2  SUMLN SXN cap_cmim w=5u l=5u
XCALN1  SUMLN SW1N cap_cmim w=5u l=5u
XCALN2  SUMLN SW1N cap_cmim w=5u l=5u
XCALN3  SUMLN SW1N cap_cmim w=5u l=5u
XCALN4  SUMLN SW1N cap_cmim w=5u l=5u
XCALN5  SUMLN SW1N cap_cmim w=5u l=5u
XCALN6  SUMLN SW1N cap_cmim w=5u l=5u
XCALN7  SUMLN SW1N cap_cmim w=5u l=5u
XCBLN1  SUMLN SW2N cap_cmim w=5u l=5u
XCBLN2  SUMLN SW2N cap_cmim w=5u l=5u
XCBLN3  SUMLN SW2N cap_cmim w=5u l=5u
XCBLN4  SUMLN SW2N cap_cmim w=5u l=5u
XCBLN5  SUMLN SW2N cap_cmim w=5u l=5u
XCBLN6  SUMLN SW2N cap_cmim w=5u l=5u
XCBLN7  SUMLN SW2N cap_cmim w=5u l=5u
XCBLN8  SUMLN SW2N cap_cmim w=5u l=5u
XCTLN1  SUMLN THLO cap_cmim w=5u l=5u
XMRLN    SUMLN P2 VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ reset to 0.3 V, headroom for the PMOS pair
XWLN     SUMLN VSS cparasitic c=5f

* ---------------------------------------------------------------------------
* Comparators
* ---------------------------------------------------------------------------
XCMPH   VDDD VSS SUMHP SUMHN CKC P2DB YH YHB strongarm
XCMPL   VDDD VSS SUMLP SUMLN CKC P2DB YL YLB strongarm
XWSXP    SXP VSS cparasitic c=3f
XWSXN    SXN VSS cparasitic c=3f
XWTHHI   THHI VSS cparasitic c=3f
XWTHLO   THLO VSS cparasitic c=3f

.ends quant
