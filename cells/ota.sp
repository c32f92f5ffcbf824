* ---------------------------------------------------------------------------
* ota.sp  gain-boosted folded-cascode OTA with switched-capacitor CMFB
* ---------------------------------------------------------------------------
.subckt ota VDDA VSS INP INN OUTP OUTN VCM VBP VBPC VBNC VBN P1 P1B P2 P2B

* ---------------------------------------------------------------------------
* Main path
* ---------------------------------------------------------------------------
* tail and input pair
XMTAIL  TAIL   VBP    VDDA   VDDA  sg13_lv_pmos w=140u l=0.5u ng=14   ad=26.6p as=29.6p pd=145.32u ps=165.92u
XMINP   FOLDN  INP    TAIL   TAIL  sg13_lv_pmos w=64u l=0.2u ng=8     ad=12.16p as=14.56p pd=67.04u ps=83.64u   $ gm/Id near 18
XMINN   FOLDP  INN    TAIL   TAIL  sg13_lv_pmos w=64u l=0.2u ng=8     ad=12.16p as=14.56p pd=67.04u ps=83.64u

* folding sinks, short enough that the CMFB node stays light for a fast loop
XMSKP   FOLDP  VBN    VSS    VSS   sg13_lv_nmos w=20u l=0.5u ng=8     ad=3.8p as=4.55p pd=23.04u ps=28.64u
XMSKN   FOLDN  VBN    VSS    VSS   sg13_lv_nmos w=20u l=0.5u ng=8     ad=3.8p as=4.55p pd=23.04u ps=28.64u
XMSCP   FOLDP  CMFB   VSS    VSS   sg13_lv_nmos w=20u l=0.5u ng=8     ad=3.8p as=4.55p pd=23.04u ps=28.64u
XMSCN   FOLDN  CMFB   VSS    VSS   sg13_lv_nmos w=20u l=0.5u ng=8     ad=3.8p as=4.55p pd=23.04u ps=28.64u

* cascodes and top sources
XMNCP   OUTP   GNP    FOLDP  VSS   sg13_lv_nmos w=16u l=0.3u ng=8     ad=3.04p as=3.64p pd=19.04u ps=23.64u
XMNCN   OUTN   GNN    FOLDN  VSS   sg13_lv_nmos w=16u l=0.3u ng=8     ad=3.04p as=3.64p pd=19.04u ps=23.64u
XMPCP   OUTP   GPP    TOPP   VDDA  sg13_lv_pmos w=48u l=0.2u ng=8     ad=9.12p as=10.92p pd=51.04u ps=63.64u
XMPCN   OUTN   GPN    TOPN   VDDA  sg13_lv_pmos w=48u l=0.2u ng=8     ad=9.12p as=10.92p pd=51.04u ps=63.64u
XMPSP   TOPP   VBP    VDDA   VDDA  sg13_lv_pmos w=80u l=0.5u ng=8     ad=15.2p as=18.2p pd=83.04u ps=103.64u
XMPSN   TOPN   VBP    VDDA   VDDA  sg13_lv_pmos w=80u l=0.5u ng=8     ad=15.2p as=18.2p pd=83.04u ps=103.64u

* ---------------------------------------------------------------------------
* Cascode boosters
* ---------------------------------------------------------------------------
* Each booster holds its cascode source at the reference line. A follower drives
* the cascode gate, so the input pair of the booster keeps its drain in
* saturation at 1.08 V and the large gate stays off the booster's output.

* NMOS cascodes: FOLD held at VBNC
XMNBTP  NBSP   VBP    VDDA   VDDA  sg13_lv_pmos w=10u l=0.5u ng=1     ad=3p as=3p pd=20.6u ps=20.6u
XMNBRP  NBDP   VBNC   NBSP   NBSP  sg13_lv_pmos w=2u l=0.5u ng=1      ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMNBSP  NBYP   FOLDP  NBSP   NBSP  sg13_lv_pmos w=2u l=0.5u ng=1      ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMNBDP  NBDP   NBDP   VSS    VSS   sg13_lv_nmos w=1u l=0.5u ng=1      ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMNBMP  NBYP   NBDP   VSS    VSS   sg13_lv_nmos w=1u l=0.5u ng=1      ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMNBFP  VSS    NBYP   GNP    GNP   sg13_lv_pmos w=30u l=0.5u ng=3     ad=7.2p as=7.2p pd=41.44u ps=41.44u      $ weak inversion, low Vsg
XMNBIP  GNP    VBP    VDDA   VDDA  sg13_lv_pmos w=10u l=0.5u ng=1     ad=3p as=3p pd=20.6u ps=20.6u

XMNBTN  NBSN   VBP    VDDA   VDDA  sg13_lv_pmos w=10u l=0.5u ng=1     ad=3p as=3p pd=20.6u ps=20.6u
XMNBRN  NBDN   VBNC   NBSN   NBSN  sg13_lv_pmos w=2u l=0.5u ng=1      ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMNBSN  NBYN   FOLDN  NBSN   NBSN  sg13_lv_pmos w=2u l=0.5u ng=1      ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMNBDN  NBDN   NBDN   VSS    VSS   sg13_lv_nmos w=1u l=0.5u ng=1      ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMNBMN  NBYN   NBDN   VSS    VSS   sg13_lv_nmos w=1u l=0.5u ng=1      ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMNBFN  VSS    NBYN   GNN    GNN   sg13_lv_pmos w=30u l=0.5u ng=3     ad=7.2p as=7.2p pd=41.44u ps=41.44u
XMNBIN  GNN    VBP    VDDA   VDDA  sg13_lv_pmos w=10u l=0.5u ng=1     ad=3p as=3p pd=20.6u ps=20.6u

* PMOS cascodes: TOP held at VBPC
XMPBTP  PBSP   VBN    VSS    VSS   sg13_lv_nmos w=2.5u l=0.5u ng=1    ad=0.75p as=0.75p pd=5.6u ps=5.6u
XMPBRP  PBDP   VBPC   PBSP   VSS   sg13_lv_nmos w=2u l=0.5u ng=1      ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMPBSP  PBYP   TOPP   PBSP   VSS   sg13_lv_nmos w=2u l=0.5u ng=1      ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMPBDP  PBDP   PBDP   VDDA   VDDA  sg13_lv_pmos w=2u l=0.5u ng=1      ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMPBMP  PBYP   PBDP   VDDA   VDDA  sg13_lv_pmos w=2u l=0.5u ng=1      ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMPBFP  VDDA   PBYP   GPP    VSS   sg13_lv_nmos w=4u l=1u ng=1        ad=1.2p as=1.2p pd=8.6u ps=8.6u
XMPBIP  GPP    VBN    VSS    VSS   sg13_lv_nmos w=2.5u l=0.5u ng=1    ad=0.75p as=0.75p pd=5.6u ps=5.6u

XMPBTN  PBSN   VBN    VSS    VSS   sg13_lv_nmos w=2.5u l=0.5u ng=1    ad=0.75p as=0.75p pd=5.6u ps=5.6u
XMPBRN  PBDN   VBPC   PBSN   VSS   sg13_lv_nmos w=2u l=0.5u ng=1      ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMPBSN  PBYN   TOPN   PBSN   VSS   sg13_lv_nmos w=2u l=0.5u ng=1      ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMPBDN  PBDN   PBDN   VDDA   VDDA  sg13_lv_pmos w=2u l=0.5u ng=1      ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMPBMN  PBYN   PBDN   VDDA   VDDA  sg13_lv_pmos w=2u l=0.5u ng=1      ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMPBFN  VDDA   PBYN   GPN    VSS   sg13_lv_nmos w=4u l=1u ng=1        ad=1.2p as=1.2p pd=8.6u ps=8.6u
XMPBIN  GPN    VBN    VSS    VSS   sg13_lv_nmos w=2.5u l=0.5u ng=1    ad=0.75p as=0.75p pd=5.6u ps=5.6u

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
XMTOPP  OUTP   P1B    SOP    VDDA  sg13_lv_pmos w=0.5u l=0.13u ng=1   ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMTCP   CMFB   P1     SCP    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1   ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMTCPB  CMFB   P1B    SCP    VDDA  sg13_lv_pmos w=0.5u l=0.13u ng=1   ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMTONN  OUTN   P1     SON    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1   ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMTONP  OUTN   P1B    SON    VDDA  sg13_lv_pmos w=0.5u l=0.13u ng=1   ad=0.15p as=0.15p pd=1.6u ps=1.6u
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
