* host.sp  supplies, references and bias current of the host

VVDDA   VDDA 0 {vdd}
VVDDD   VDDD 0 {vddd}
VREFPS  REFPS 0 {vrefp}
VREFNS  REFNS 0 {vrefn}
VVCMS   VCMS 0 {vcm}
RREFP   REFPS VREFP 10
RREFN   REFNS VREFN 10
RVCM    VCMS VCM 10
IBIAS   VDDA IBIAS 10u
RBIAS   VDDA IBIAS 10meg
