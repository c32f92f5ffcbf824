* ---------------------------------------------------------------------------
* bootsw.sp  bootstrapped gate drive for mid-rail NMOS switches
* ---------------------------------------------------------------------------

.subckt bootsw VDDA VSS CK CKB IN GATE

* ---------------------------------------------------------------------------
* Boost capacitor
* ---------------------------------------------------------------------------
* TOP is charged to VDDA and BOT to VSS while CK is low. While CK is high BOT
* follows IN, so GATE sits one supply above IN, less the charge shared with the
* gate load.
XCB      TOP BOT cap_cmim w=15u l=15u  $ 340 fF, eight times the gate node

* ---------------------------------------------------------------------------
* Charge and discharge
* ---------------------------------------------------------------------------
XMNB     BOT CKB VSS VSS sg13_lv_nmos w=3u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ overrides XMNI, so GATE falls in 0.2 ns
XMPC     VDDA GATE TOP TOP sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMPU     HOLD CK VDDA VDDA sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ overrides XMNH when CK falls

* ---------------------------------------------------------------------------
* Gate drive
* ---------------------------------------------------------------------------
* XMPT's gate HOLD rests at VDDA while CK is low and at IN while CK is high,
* so XMPT never sees more than the supply. XMNK pulls HOLD down at the rising
* edge, before GATE is high enough for XMNH to take over.
* XMNS feeds BOT from IN as soon as CK rises, so BOT no longer floats while
* XMPT dumps TOP onto GATE (it fell 0.16 V below VSS at ff without it). It is
* kept narrow because at 1u the sampled W2Q error at ss rose to 0.100 %.
XMPT     GATE HOLD TOP TOP sg13_lv_pmos w=3u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u  $ GATE within 10% in 0.6 ns at ss
XMNI     BOT GATE IN BOT sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMNH     HOLD GATE BOT BOT sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.9u ps=0.9u  $ weak, only holds HOLD at IN
XMNK     HOLD CK BOT BOT sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMNS     BOT CK IN BOT sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMND     GATE HOLD BOT BOT sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u

* ---------------------------------------------------------------------------
* Isolated well at BOT
* ---------------------------------------------------------------------------
* The four NMOS devices whose source is BOT sit in one p-well isolated from the
* substrate (the kit's isolbox, n-ring at VDDA) and tied to BOT. Their
* gate-to-bulk and drain-to-bulk then stay within the supply although GATE
* rises to IN plus VDDA. The main switches keep their bulk at VSS.
* The cell carries no wire loads and no well capacitance, so that it can be
* drawn. A schematic user puts them beside the instance, reaching TOP and BOT
* by hierarchical name: 6 fF on TOP, 8 fF on BOT and 4 fF on GATE to VSS, and
* 15 fF from BOT to the supply for the well (a cparasitic, because the isolbox
* diode model stops the ratio bench at its loose tolerances and the junction
* is always reverse biased).

* ---------------------------------------------------------------------------
* Voltage stress
* ---------------------------------------------------------------------------
* Once settled, no two terminals of any device here see more than VDDA. While
* CK is high the main switch's gate sits at IN plus about 0.9 VDDA against its
* bulk at VSS, up to 2.1 V at ff with IN at 0.9 V. Its channel is formed then,
* so its oxide sees only gate to channel, less than one supply. The n-well of
* XMPC and XMPT (TOP) stands the same voltage against the substrate as a
* reverse junction.
* With the phases from the clock generator, BOT now stays within 30 mV of VSS
* at the rising edge and every pair stays within 1.32 V at tt and ss. At ff the
* edges still exceed the supply for a few tens of picoseconds. XMNS lifts BOT
* before XMPT conducts, so TOP runs up to 40 mV ahead of GATE (XMPT, XMPC), and
* the rising CK kicks HOLD 25 mV above VDDA before XMNK conducts (XMNK, XMNH,
* XMND). When CK falls, XMNB pulls BOT down ahead of GATE (XMNI, 1.34 V). The
* phases themselves pass a rail by 7 mV, P1DB above VDDD (XMNB) and P1D below
* VSS (XMPU).

.ends bootsw
