* assurebor top cell
.subckt assurebor VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RESET_N
* The retention channel is in top/assurebor_ret.spice; here RET_EN and IB_RET sit at VSS.
Xbias VDD VSS EN VSS IB_REF IB_COMP IB_HOLD VSS bor_bias
Xref VDD VSS IB_REF VREF bor_reference
Xdiv VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HYS VTAP bor_divider
Xcomp VDD VSS EN IB_COMP VREF VTAP OUT bor_comparator
Xhold VDD VSS EN IB_HOLD HOLD_N bor_holder
Xout VDD VSS EN OUT HOLD_N RESET_N HYS bor_output

* ESTIMATED WIRING
* Schematic-only load between the blocks until the layout is extracted.
Cw_ibref IB_REF VSS 10f
Cw_ibcomp IB_COMP VSS 10f
Cw_ibhold IB_HOLD VSS 10f
Cw_vref VREF VSS 10f
Cw_vtap VTAP VSS 10f
Cw_out OUT VSS 5f
Cw_hold HOLD_N VSS 5f
Cw_hys HYS VSS 10f
.ends
