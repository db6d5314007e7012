* assurebor top cell: main channel on VDD, retention channel on VRET
.subckt assurebor VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RESET_N VRET RET_EN RTRIM4 RTRIM3
+ RTRIM2 RTRIM1 RTRIM0 RET_N
* The second comparator and its bias branch run whenever EN is high: disabled on RET_EN, the
* comparator's tail floated in DC. RET_EN still kicks VREF through VTAP_RET's clamp (pending).
Xbias VDD VSS EN EN IB_REF IB_COMP IB_HOLD IB_RET bor_bias
Xref VDD VSS IB_REF VREF bor_reference
Xdiv VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HYS VTAP bor_divider
Xcomp VDD VSS EN IB_COMP VREF VTAP OUT bor_comparator
Xhold VDD VSS EN IB_HOLD HOLD_N bor_holder
Xout VDD VSS EN OUT HOLD_N RESET_N HYS bor_output

* RETENTION CHANNEL
* RET_N follows RESET_N through the second output's HOLD_N input.
Xenret EN_RET EN RET_EN VDD VSS sg13g2_and2_1
Xdivr VDD VSS VRET EN_RET RTRIM4 RTRIM3 RTRIM2 RTRIM1 RTRIM0 HYS_RET VTAP_RET bor_divider_ret
Xcompr VDD VSS EN IB_RET VREF VTAP_RET OUT_RET bor_comparator
Xoutr VDD VSS EN_RET OUT_RET RESET_N RET_N HYS_RET bor_output

* ESTIMATED WIRING
* Schematic-only load between the blocks until the layout is extracted.
Cw_ibref IB_REF VSS 10f
Cw_ibcomp IB_COMP VSS 10f
Cw_ibhold IB_HOLD VSS 10f
Cw_ibret IB_RET VSS 10f
Cw_vref VREF VSS 20f
Cw_vtap VTAP VSS 10f
Cw_vtapr VTAP_RET VSS 10f
Cw_out OUT VSS 5f
Cw_outr OUT_RET VSS 5f
Cw_hold HOLD_N VSS 5f
Cw_hys HYS VSS 10f
Cw_hysr HYS_RET VSS 10f
Cw_enret EN_RET VSS 5f
.ends
