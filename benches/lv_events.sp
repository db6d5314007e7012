lv_events: supply levels where the holder and RESET_N switch, from quick DC sweeps
* figures: hold_v rise_v fall_v
*
* Places the fine-step windows of benches/lv_yield.sp on the run's own sample: HOLD_N's DC
* switching point (the holder's detector; on a ramp its timer then runs), and RESET_N's rising and
* falling edges. 5 mV steps find each to a few mV, enough for windows of +-10 mV; the rows
* themselves are read from the transient.
@HEADER@
.include @NETLIST@
.include @ROOT@/top/assurebor.spice
@TRIM@
.include @ROOT@/benches/threshold_circuit.inc

.control
* one sweep, 0.6 V up to 1.32 V and back down to 0.92 V in 5 mV steps: a first point solved at
* 1.32 V from nothing failed to converge for slow samples 2 and 28, the continuation does not
alter vv0 dc = 0.6
alter vdir dc = 1
alter vk1 dc = 0.72
alter vk2 dc = 0.72
alter vr2 dc = -1
dc vx 0 1.12 5m
let hold = v(xdut.hold_n) - 0.5 * v(vdd)
let margin = v(reset_n) - 0.5 * v(vdd)
if margin[144] < 0
  echo lv_events: RESET_N is not released at 1.32 V
  quit 1
end
meas dc hold_v find v(vdd) when hold=0 rise=1
meas dc rise_v find v(vdd) when margin=0 rise=1
meas dc fall_v find v(vdd) when margin=0 fall=1
.endc
.end
