threshold_fall: falling threshold of the whole supervisor at one trim code
* figures: fall_v
*
* The thresholds are taken from DC sweeps of the supply, the limit of an arbitrarily slow
* ramp, so the measurement adds no ramp-rate error. The transient benches (supervisor,
* power_cycle, dip) judge the same circuit in time.
*
* The falling sweeps of benches/threshold.sp without its rising ones, for the trim search, the
* trim sweep and the trimmed rows. Every sweep starts released at 1.32 V and slows down before
* the edge: 10 mV steps to knee K1, 0.5 mV steps to knee K2, then steps of R2 * 10 mV. A coarse
* sweep finds the edge to 10 mV, the next to 0.5 mV and the last to 0.05 mV.
@HEADER@
.include @NETLIST@
.include @ROOT@/top/assurebor.spice
@TRIM@
.include @ROOT@/benches/threshold_circuit.inc

.control
* 1. coarse falling sweep from 1.32 V
alter vv0 dc = 1.32
alter vdir dc = -1
alter vk1 dc = 1
alter vk2 dc = 1
dc vx 0 0.52 10m
let margin = v(reset_n) - 0.5 * v(vdd)
if margin[0] < 0
  echo threshold: RESET_N is not released at 1.32 V
  quit 1
end
meas dc coarse_fall find v(vdd) when margin=0 fall=1
set cf = $&coarse_fall
* 2. 10 mV steps from 1.32 V to 12 mV above the coarse edge, then 0.5 mV steps to 12 mV under it
let k1 = 1.32 - coarse_fall - 0.012
let x_end = k1 + 0.024 / 0.05
set k1 = $&k1
set xend = $&x_end
alter vk1 dc = $k1
alter vk2 dc = 100
dc vx 0 $xend 10m
let margin = v(reset_n) - 0.5 * v(vdd)
if margin[0] < 0
  echo threshold: RESET_N is not released at 1.32 V
  quit 1
end
meas dc medium_fall find v(vdd) when margin=0 fall=1
* 3. the same, then 0.05 mV steps from 1 mV above the 0.5 mV edge to 1 mV under it
let k2 = $k1 + ($cf + 0.012 - medium_fall - 0.001) / 0.05
let x_end = k2 + 0.002 / 0.005
set k2 = $&k2
set xend = $&x_end
alter vk2 dc = $k2
alter vr2 dc = 0.005
dc vx 0 $xend 10m
let margin = v(reset_n) - 0.5 * v(vdd)
if margin[0] < 0
  echo threshold: RESET_N is not released at 1.32 V
  quit 1
end
meas dc fall_edge find v(vdd) when margin=0 fall=1
let fall_v = fall_edge
print fall_v
.endc
.end
