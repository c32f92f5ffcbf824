* supply.sp  reference and VCM current into an unpowered digital supply

* ---------------------------------------------------------------------------
* Conditions
* ---------------------------------------------------------------------------
* The host keeps VDDA, the references and VCM up while VDDD is off. The DAC and
* both quantizers sit at rest with every input at VCM, their logic inputs low
* and the clock generator unpowered, as in a host that gates only VDDD.
.param vdd=1.2 vddd=1.2 vcm=0.6 vrefp=0.9 vrefn=0.3

.include host.sp
.include ../cells/clkgen.sp
.include ../cells/bootsw.sp
.include ../cells/bootvcm.sp
.include ../cells/strongarm.sp
.include ../cells/dac.sp
.include ../cells/quant.sp

* ---------------------------------------------------------------------------
* Blocks as wired in the top
* ---------------------------------------------------------------------------
XCLK    VDDD 0 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB CKC clkgen
XQUANTI VDDD 0 VCM VREFP VREFN P1D P1DB P2 P2B P2D P2DB CKC
+ XIP XIN SW1QN SW1QP SW2IN SW2IP YIH YIHB YIL YILB quant
XQUANTQ VDDD 0 VCM VREFP VREFN P1D P1DB P2 P2B P2D P2DB CKC
+ XQP XQN SW1IP SW1IN SW2QN SW2QP YQH YQHB YQL YQLB quant
XDAC    VDDD 0 VREFP VREFN P1D P1DB P2D P2DB TEN TI TQ
+ YIH YIHB YIL YILB YQH YQHB YQL YQLB
+ DIPA DIPB DINA DINB DQPA DQPB DQNA DQNB dac

* ---------------------------------------------------------------------------
* Inputs at rest
* ---------------------------------------------------------------------------
VCLK    CLKS 0 0
RCLK    CLKS CLK 100
VTEN    TEN 0 0
VTI     TI 0 0
VTQ     TQ 0 0
RXIP    VCM XIP 1k
RXIN    VCM XIN 1k
RXQP    VCM XQP 1k
RXQN    VCM XQN 1k
RSW1IP  VCM SW1IP 1k
RSW1IN  VCM SW1IN 1k
RSW1QP  VCM SW1QP 1k
RSW1QN  VCM SW1QN 1k
RSW2IP  VCM SW2IP 1k
RSW2IN  VCM SW2IN 1k
RSW2QP  VCM SW2QP 1k
RSW2QN  VCM SW2QN 1k

* first integrator's plates, which take the DAC's levels in P2
XWDIPA   DIPA 0 cparasitic c=20f
XWDIPB   DIPB 0 cparasitic c=20f
XWDINA   DINA 0 cparasitic c=20f
XWDINB   DINB 0 cparasitic c=20f
XWDQPA   DQPA 0 cparasitic c=20f
XWDQPB   DQPB 0 cparasitic c=20f
XWDQNA   DQNA 0 cparasitic c=20f
XWDQNB   DQNB 0 cparasitic c=20f

.control
* ---------------------------------------------------------------------------
* Digital supply off
* ---------------------------------------------------------------------------
* Currents are positive into VDDD from the circuit and out of each host source.
alter vvddd dc=0
op
let vddd_ua = 1e6*i(vvddd)
let vrefp_ua = -1e6*i(vrefps)
let vrefn_ua = -1e6*i(vrefns)
let vcm_ua = -1e6*i(vvcms)
echo "supply_vddd_ua = $&vddd_ua"
echo "supply_vrefp_ua = $&vrefp_ua"
echo "supply_vrefn_ua = $&vrefn_ua"
echo "supply_vcm_ua = $&vcm_ua"
quit
.endc
.end
