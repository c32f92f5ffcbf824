* ---------------------------------------------------------------------------
* ota.sp  gain-boosted folded-cascode OTA with switched-capacitor CMFB
* ---------------------------------------------------------------------------
.subckt ota VDDA VSS INP INN OUTP OUTN VCM VBP VBPC VBNC VBN P1 P1B P2 P2B

* ---------------------------------------------------------------------------
* Main path
* ---------------------------------------------------------------------------
* tail and input pair
XMTAIL  TAIL   VBP    VDDA   VDDA  sg13_lv_pmos w=560u l=0.5u ng=56   ad=106.4p as=109.4p pd=581.28u ps=601.88u   $ 280 uA, for recovery from the sampling load in P1
XMINP   FOLDN  INP    TAIL   TAIL  sg13_lv_pmos w=96u l=0.2u ng=12    ad=18.24p as=20.64p pd=100.56u ps=117.16u   $ gm/Id near 15; wider raises the sampled error
XMINN   FOLDP  INN    TAIL   TAIL  sg13_lv_pmos w=96u l=0.2u ng=12    ad=18.24p as=20.64p pd=100.56u ps=117.16u

* folding sinks; the CMFB pair stays small to keep the CMFB node light, so the
* switched-capacitor level converges within about ten cycles
XMSKP   FOLDP  VBN    VSS    VSS   sg13_lv_nmos w=57.5u l=0.5u ng=23  ad=11.3p as=11.3p pd=69.04u ps=69.04u   $ carries the added current
XMSKN   FOLDN  VBN    VSS    VSS   sg13_lv_nmos w=57.5u l=0.5u ng=23  ad=11.3p as=11.3p pd=69.04u ps=69.04u
XMSCP   FOLDP  CMFB   VSS    VSS   sg13_lv_nmos w=20u l=0.5u ng=8     ad=3.8p as=4.55p pd=23.04u ps=28.64u
XMSCN   FOLDN  CMFB   VSS    VSS   sg13_lv_nmos w=20u l=0.5u ng=8     ad=3.8p as=4.55p pd=23.04u ps=28.64u

* cascodes and top sources
XMNCP   OUTP   GNP    FOLDP  VSS   sg13_lv_nmos w=32u l=0.3u ng=16    ad=6.08p as=6.68p pd=38.08u ps=42.68u
XMNCN   OUTN   GNN    FOLDN  VSS   sg13_lv_nmos w=32u l=0.3u ng=16    ad=6.08p as=6.68p pd=38.08u ps=42.68u
XMPCP   OUTP   GPP    TOPP   VDDA  sg13_lv_pmos w=96u l=0.2u ng=16    ad=18.24p as=20.04p pd=102.08u ps=114.68u
XMPCN   OUTN   GPN    TOPN   VDDA  sg13_lv_pmos w=96u l=0.2u ng=16    ad=18.24p as=20.04p pd=102.08u ps=114.68u
XMPSP   TOPP   VBP    VDDA   VDDA  sg13_lv_pmos w=320u l=0.5u ng=32   ad=60.8p as=63.8p pd=332.16u ps=352.76u   $ at the master density, for low Vdsat at 0.75 V output
XMPSN   TOPN   VBP    VDDA   VDDA  sg13_lv_pmos w=320u l=0.5u ng=32   ad=60.8p as=63.8p pd=332.16u ps=352.76u

* ---------------------------------------------------------------------------
* Cascode boosters
* ---------------------------------------------------------------------------
* Each booster holds its cascode source at the reference line. A follower drives
* the cascode gate, so the input pair of the booster keeps its drain in
* saturation at 1.08 V and the large gate stays off the booster's output.

* NMOS cascodes: FOLD held at VBNC
XMNBTP  NBSP   VBP    VDDA   VDDA  sg13_lv_pmos w=80u l=0.5u ng=8     ad=15.2p as=18.2p pd=83.04u ps=103.64u   $ 40 uA, so the booster outruns the main loop
XMNBRP  NBDP   VBNC   NBSP   NBSP  sg13_lv_pmos w=32u l=0.5u ng=4     ad=6.08p as=8.48p pd=33.52u ps=50.12u   $ weak inversion, for booster gain
XMNBSP  NBYP   FOLDP  NBSP   NBSP  sg13_lv_pmos w=32u l=0.5u ng=4     ad=6.08p as=8.48p pd=33.52u ps=50.12u
XMNBDP  NBDP   NBDP   VSS    VSS   sg13_lv_nmos w=12u l=0.5u ng=2     ad=2.28p as=4.08p pd=12.76u ps=25.36u   $ short, because a slower mirror raises the sampled error
XMNBMP  NBYP   NBDP   VSS    VSS   sg13_lv_nmos w=12u l=0.5u ng=2     ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMNBFP  VSS    NBYP   GNP    GNP   sg13_lv_pmos w=60u l=0.5u ng=6     ad=11.4p as=14.4p pd=62.28u ps=82.88u   $ weak inversion, low Vsg, so NBY clears the mirror Vdsat
XMNBIP  GNP    VBP    VDDA   VDDA  sg13_lv_pmos w=40u l=0.5u ng=4     ad=7.6p as=10.6p pd=41.52u ps=62.12u   $ 20 uA, for the follower speed

XMNBTN  NBSN   VBP    VDDA   VDDA  sg13_lv_pmos w=80u l=0.5u ng=8     ad=15.2p as=18.2p pd=83.04u ps=103.64u
XMNBRN  NBDN   VBNC   NBSN   NBSN  sg13_lv_pmos w=32u l=0.5u ng=4     ad=6.08p as=8.48p pd=33.52u ps=50.12u
XMNBSN  NBYN   FOLDN  NBSN   NBSN  sg13_lv_pmos w=32u l=0.5u ng=4     ad=6.08p as=8.48p pd=33.52u ps=50.12u
XMNBDN  NBDN   NBDN   VSS    VSS   sg13_lv_nmos w=12u l=0.5u ng=2     ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMNBMN  NBYN   NBDN   VSS    VSS   sg13_lv_nmos w=12u l=0.5u ng=2     ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMNBFN  VSS    NBYN   GNN    GNN   sg13_lv_pmos w=60u l=0.5u ng=6     ad=11.4p as=14.4p pd=62.28u ps=82.88u
XMNBIN  GNN    VBP    VDDA   VDDA  sg13_lv_pmos w=40u l=0.5u ng=4     ad=7.6p as=10.6p pd=41.52u ps=62.12u

* PMOS cascodes: TOP held at VBPC
XMPBTP  PBSP   VBN    VSS    VSS   sg13_lv_nmos w=5u l=0.5u ng=2      ad=0.95p as=1.7p pd=5.76u ps=11.36u    $ 20 uA, twice the first current, for booster speed
XMPBRP  PBDP   VBPC   PBSP   VSS   sg13_lv_nmos w=12u l=1u ng=2       ad=2.28p as=4.08p pd=12.76u ps=25.36u   $ long, for booster gain
XMPBSP  PBYP   TOPP   PBSP   VSS   sg13_lv_nmos w=12u l=1u ng=2       ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMPBDP  PBDP   PBDP   VDDA   VDDA  sg13_lv_pmos w=24u l=0.5u ng=2     ad=4.56p as=8.16p pd=24.76u ps=49.36u   $ wide for a low Vsg; XMPBR still runs about 40 mV into triode at ss, 85 C
XMPBMP  PBYP   PBDP   VDDA   VDDA  sg13_lv_pmos w=24u l=0.5u ng=2     ad=4.56p as=8.16p pd=24.76u ps=49.36u
XMPBFP  VDDA   PBYP   GPP    VSS   sg13_lv_nmos w=24u l=1u ng=6       ad=4.56p as=5.76p pd=26.28u ps=34.88u   $ wide, so PBY clears the load Vdsat at ff
XMPBIP  GPP    VBN    VSS    VSS   sg13_lv_nmos w=15u l=0.5u ng=6     ad=2.85p as=3.6p pd=17.28u ps=22.88u   $ 60 uA, for the follower speed

XMPBTN  PBSN   VBN    VSS    VSS   sg13_lv_nmos w=5u l=0.5u ng=2      ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMPBRN  PBDN   VBPC   PBSN   VSS   sg13_lv_nmos w=12u l=1u ng=2       ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMPBSN  PBYN   TOPN   PBSN   VSS   sg13_lv_nmos w=12u l=1u ng=2       ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMPBDN  PBDN   PBDN   VDDA   VDDA  sg13_lv_pmos w=24u l=0.5u ng=2     ad=4.56p as=8.16p pd=24.76u ps=49.36u
XMPBMN  PBYN   PBDN   VDDA   VDDA  sg13_lv_pmos w=24u l=0.5u ng=2     ad=4.56p as=8.16p pd=24.76u ps=49.36u
XMPBFN  VDDA   PBYN   GPN    VSS   sg13_lv_nmos w=24u l=1u ng=6       ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMPBIN  GPN    VBN    VSS    VSS   sg13_lv_nmos w=15u l=0.5u ng=6     ad=2.85p as=3.6p pd=17.28u ps=22.88u

* ---------------------------------------------------------------------------
* Switched-capacitor CMFB
* ---------------------------------------------------------------------------
* sensing and switched capacitors
XCCP    OUTP   CMFB   cap_cmim w=3.5u l=3.5u
XCCN    OUTN   CMFB   cap_cmim w=3.5u l=3.5u
XCSP    SOP    SCP    cap_cmim w=3.5u l=3.5u
XCSN    SON    SCN    cap_cmim w=3.5u l=3.5u

* The PMOS halves at the CMFB node conduct little at 0.4 V. Their gate
* feedthrough cancels that of the NMOS, which alone would raise the output
* common mode by 15 to 20 mV.

* transfer in p1
XMTOPN  OUTP   P1     SOP    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1   ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMTOPP  OUTP   P1B    SOP    VDDA  sg13_lv_pmos w=0.3u l=0.13u ng=1   ad=0.09p as=0.09p pd=1.2u ps=1.2u   $ narrow, because its turn-off charge follows the output level
XMTCP   CMFB   P1     SCP    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1   ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMTCPB  CMFB   P1B    SCP    VDDA  sg13_lv_pmos w=0.5u l=0.13u ng=1   ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMTONN  OUTN   P1     SON    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1   ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMTONP  OUTN   P1B    SON    VDDA  sg13_lv_pmos w=0.3u l=0.13u ng=1   ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMTCN   CMFB   P1     SCN    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1   ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMTCNB  CMFB   P1B    SCN    VDDA  sg13_lv_pmos w=0.5u l=0.13u ng=1   ad=0.15p as=0.15p pd=1.6u ps=1.6u

* refresh to VCM and VBN in p2
XMROPN  VCM    P2     SOP    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1   ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMROPP  VCM    P2B    SOP    VDDA  sg13_lv_pmos w=0.5u l=0.13u ng=1   ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMRCP   VBN    P2     SCP    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1   ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMRCPB  VBN    P2B    SCP    VDDA  sg13_lv_pmos w=0.5u l=0.13u ng=1   ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMRONN  VCM    P2     SON    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1   ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMRONP  VCM    P2B    SON    VDDA  sg13_lv_pmos w=0.5u l=0.13u ng=1   ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMRCN   VBN    P2     SCN    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1   ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMRCNB  VBN    P2B    SCN    VDDA  sg13_lv_pmos w=0.5u l=0.13u ng=1   ad=0.15p as=0.15p pd=1.6u ps=1.6u

.ends ota
