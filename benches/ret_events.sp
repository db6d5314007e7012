ret_events: the levels of ret_function's stimulus at the corner, in DC
* figures: fall_v ret_fall_v ret_rise_v
*
* The main channel's falling threshold (the sweeps of benches/threshold_fall.sp, VRET parked at
* 0.95 V) and the retention thresholds at the corner's supply (Session.ret_threshold), at the
* corner's codes in one ngspice; scripts/trim.py sets them in place of ret_function's @EVENTS@.
@HEADER@
.include @NETLIST@
.include @ROOT@/top/assurebor.spice
@TRIM@
.include @ROOT@/benches/ret_circuit.inc

.control
.endc
.end
