* ---------------------------------------------------------------------------
* bootvcm.sp  boosted phase at VCM plus supply for plate returns
* ---------------------------------------------------------------------------

.subckt bootvcm VDDA VSS CK CKB VCM PHASE

* ---------------------------------------------------------------------------
* Boost capacitor
* ---------------------------------------------------------------------------
* The circuit of bootsw with its input tied to VCM, sized for the gates of four
* plate-return switches of 6u. PHASE rises to VCM plus 0.86 VDDA while
* CK is high and rests at VSS while CK is low. The phase load is three times
* that of bootsw, and without XMNS it would drag the floating BOT 0.3 V below
* VSS when CK rises.
XCB      TOP BOT cap_cmim w=22u l=22u  $ 730 fF, eight times the phase node

* ---------------------------------------------------------------------------
* Charge and discharge
* ---------------------------------------------------------------------------
XMNB     BOT CKB VSS VSS sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u  $ overrides XMNI, so PHASE falls in 0.2 ns
XMPC     VDDA PHASE TOP TOP sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMPU     HOLD CK VDDA VDDA sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ overrides XMNH when CK falls

* ---------------------------------------------------------------------------
* Phase drive
* ---------------------------------------------------------------------------
XMPT     PHASE HOLD TOP TOP sg13_lv_pmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ 100 fF of gates
XMNI     BOT PHASE VCM BOT sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMNH     HOLD PHASE BOT BOT sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.9u ps=0.9u  $ weak, only holds HOLD at VCM
XMNK     HOLD CK BOT BOT sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMNS     BOT CK VCM BOT sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ holds BOT up while TOP charges PHASE
XMND     PHASE HOLD BOT BOT sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* ---------------------------------------------------------------------------
* Isolated well at BOT, as in bootsw, with XMNS inside
* ---------------------------------------------------------------------------
* As in bootsw, a schematic user puts the loads beside the instance: 12 fF on
* TOP, 15 fF on BOT and 15 fF on PHASE to VSS, and 25 fF from BOT to the
* supply for a well of 8u x 6u.

* ---------------------------------------------------------------------------
* Voltage stress
* ---------------------------------------------------------------------------
* As in bootsw, no two terminals of any device here see more than VDDA once
* settled, and with the phases from the clock generator every pair stays within
* 1.32 V at tt and ss. At ff the rising edge still exceeds the supply for a few
* tens of picoseconds. XMNS lifts BOT before XMPT conducts, so TOP runs up to
* 45 mV ahead of PHASE (XMPT, XMPC), and the rising CK kicks HOLD 25 mV above
* VDDA (XMNK, XMNH, XMND). P2DB passes VDDD by 7 mV (XMNB).
* The switches on PHASE have one side at VCM and the other at its sampled
* level, up to 0.3 V away, and stay within the supply. Their gate-to-bulk is
* VCM plus the boosted swing, up to 1.75 V at ff, with the channel formed.

.ends bootvcm
