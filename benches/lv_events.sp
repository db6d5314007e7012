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
* 1. up from 0.60 V, where the state is unique, to 1.20 V
alter vv0 dc = 0.6
alter vdir dc = 1
alter vk1 dc = 1
alter vk2 dc = 1
dc vx 0 0.6 5m
let hold = v(xdut.hold_n) - 0.5 * v(vdd)
let margin = v(reset_n) - 0.5 * v(vdd)
meas dc hold_v find v(vdd) when hold=0 rise=1
meas dc rise_v find v(vdd) when margin=0 rise=1
* 2. down from 1.32 V, released
alter vv0 dc = 1.32
alter vdir dc = -1
dc vx 0 0.4 5m
let margin = v(reset_n) - 0.5 * v(vdd)
if margin[0] < 0
  echo lv_events: RESET_N is not released at 1.32 V
  quit 1
end
meas dc fall_v find v(vdd) when margin=0 fall=1
.endc
.end
