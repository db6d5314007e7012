ret_threshold_fall: falling threshold of the retention channel at one pair of codes
* figures: ret_fall_v
*
* DC sweeps of VRET at a supply reached from 1.32 V with RESET_N released, the limit of an
* arbitrarily slow ramp; RET_EN high. scripts/trim.py drives the sweeps in one ngspice
* (Session.ret_threshold), because a first point that fails to converge is run again; a sweep that
* leaves RESET_N low, or starts with RET_N in the wrong state, fails. A coarse sweep finds each edge
* to 10 mV, the next the falling edge to 0.5 mV and the last to 0.05 mV; the rising edge is found
* to 0.5 mV. The same ngspice runs the main channel's search and falling threshold with the sweeps
* of benches/threshold_fall.sp, VRET parked at 0.95 V.
@HEADER@
.include @NETLIST@
.include @ROOT@/top/assurebor.spice
@TRIM@
.include @ROOT@/benches/ret_circuit.inc

.control
.endc
.end
