* ---------------------------------------------------------------------------
* bias.sp  OTA bias lines and input common mode
* ---------------------------------------------------------------------------
.subckt bias VDDA VSS IBIAS VCMI VBP VBPC VBNC VBN

* reference input
XMI     IBIAS  IBIAS  VSS    VSS   sg13_lv_nmos w=4u l=2u ng=1        ad=1.2p as=1.2p pd=8.6u ps=8.6u
* Narrowed by 10 % to return 10 uA, because its drain sits 0.35 V above the diode's.
XMI1    VBP    IBIAS  VSS    VSS   sg13_lv_nmos w=3.6u l=2u ng=1      ad=1.08p as=1.08p pd=7.8u ps=7.8u
XMI2    PC     IBIAS  VSS    VSS   sg13_lv_nmos w=4u l=2u ng=1        ad=1.2p as=1.2p pd=8.6u ps=8.6u

* ---------------------------------------------------------------------------
* PMOS master
* ---------------------------------------------------------------------------
* One unit of the OTA's PMOS sources and cascodes. Its source-drain node is VBPC,
* the level the PMOS boosters hold their cascode sources at.
XMPM    VBPC   VBP    VDDA   VDDA  sg13_lv_pmos w=20u l=0.5u ng=2     ad=3.8p as=6.8p pd=20.76u ps=41.36u    $ half the first density, for low Vdsat in the OTA sources
XMPMC   VBP    PC     VBPC   VDDA  sg13_lv_pmos w=6u l=0.2u ng=1      ad=1.8p as=1.8p pd=12.6u ps=12.6u
XMPD    PC     PC     VDDA   VDDA  sg13_lv_pmos w=1u l=0.3u ng=1      ad=0.3p as=0.3p pd=2.6u ps=2.6u        $ sets the OTA sources about 30 mV above Vdsat at ss, 85 C

* PMOS slaves
XMP1    PS1    VBP    VDDA   VDDA  sg13_lv_pmos w=20u l=0.5u ng=2     ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMP1C   VBN    PC     PS1    VDDA  sg13_lv_pmos w=6u l=0.2u ng=1      ad=1.8p as=1.8p pd=12.6u ps=12.6u
XMP2    PS2    VBP    VDDA   VDDA  sg13_lv_pmos w=20u l=0.5u ng=2     ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMP2C   NC     PC     PS2    VDDA  sg13_lv_pmos w=6u l=0.2u ng=1      ad=1.8p as=1.8p pd=12.6u ps=12.6u
XMP3    PS3    VBP    VDDA   VDDA  sg13_lv_pmos w=20u l=0.5u ng=2     ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMP3C   VG     PC     PS3    VDDA  sg13_lv_pmos w=6u l=0.2u ng=1      ad=1.8p as=1.8p pd=12.6u ps=12.6u

* ---------------------------------------------------------------------------
* NMOS master
* ---------------------------------------------------------------------------
* One unit of the OTA's sinks and cascodes. Its drain-source node is VBNC, the
* level the NMOS boosters hold the folding nodes at.
XMNM    VBNC   VBN    VSS    VSS   sg13_lv_nmos w=2.5u l=0.5u ng=1    ad=0.75p as=0.75p pd=5.6u ps=5.6u
XMNMC   VBN    NC     VBNC   VSS   sg13_lv_nmos w=2u l=0.3u ng=1      ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMND    NC     NC     VSS    VSS   sg13_lv_nmos w=0.35u l=0.8u ng=1   ad=0.1p as=0.1p pd=1.3u ps=1.3u        $ master Vds 35 to 65 mV above Vdsat at 85 C, which leaves the cascodes their share

* ---------------------------------------------------------------------------
* Input common mode
* ---------------------------------------------------------------------------
* A PMOS Vsg less an NMOS Vgs, so the thresholds cancel to first order and VCMI
* stays between 0.25 and 0.29 V over process and temperature.
XMV     VSS    VSS    VG     VG    sg13_lv_pmos w=1.7u l=0.5u ng=1    ad=0.51p as=0.51p pd=4u ps=4u
XMF     VDDA   VG     VCMI   VSS   sg13_lv_nmos w=5u l=1u ng=1        ad=1.5p as=1.5p pd=10.6u ps=10.6u
XMS     VCMI   VBN    VSS    VSS   sg13_lv_nmos w=2.5u l=0.5u ng=1    ad=0.75p as=0.75p pd=5.6u ps=5.6u
XCV1    VCMI   VSS    cap_cmim w=40u l=40u
XCV2    VCMI   VSS    cap_cmim w=40u l=40u

* line decoupling
XCBP    VBP    VDDA   cap_cmim w=20u l=20u
XCBPC   VBPC   VDDA   cap_cmim w=15u l=15u
XCPC    PC     VDDA   cap_cmim w=10u l=10u
XCBNC   VBNC   VSS    cap_cmim w=15u l=15u
XCNC    NC     VSS    cap_cmim w=10u l=10u
XCBN    VBN    VSS    cap_cmim w=20u l=20u

.ends bias
