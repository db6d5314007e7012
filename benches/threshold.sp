threshold: falling and rising thresholds of the whole supervisor at one trim code
* figures: fall_v rise_v hyst_mv
*
* The thresholds are taken from DC sweeps of the supply, the limit of an arbitrarily slow
* ramp, so the measurement adds no ramp-rate error. The transient benches (supervisor,
* power_cycle, dip) judge the same circuit in time.
*
* Each sweep starts where the state is unique, above the rising threshold (released) or below
* the falling one (in reset), and carries the state through the hysteresis band. A large step
* that lands close to an edge can make the solution jump to the other state early, so every
* sweep slows down before its edge: 10 mV steps to knee K1, 0.5 mV steps to knee K2, then steps
* of R2 * 10 mV: VDD = V0 + DIR * (min(x, K1) + 0.05 * (min(x, K2) - min(x, K1)) + R2 * max(x -
* K2, 0)), x swept in steps of 10 m. Coarse sweeps find both edges to 10 mV; the falling edge is
* then found to 0.5 mV and to 0.05 mV, the rising edge to 0.5 mV.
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
let start = coarse_fall - 0.02
let span = 1.32 - start
set v0 = $&start
set xend = $&span
* 2. coarse rising sweep from 20 mV under the coarse falling edge
alter vv0 dc = $v0
alter vdir dc = 1
dc vx 0 $xend 10m
let margin = v(reset_n) - 0.5 * v(vdd)
if margin[0] > 0
  echo threshold: RESET_N is not in reset under the falling edge
  quit 1
end
meas dc coarse_rise find v(vdd) when margin=0 rise=1
set cr = $&coarse_rise
* 3. falling sweep in 0.5 mV steps from 12 mV above the coarse edge to 12 mV under it,
*    started 20 mV above the coarse rising edge
let start = coarse_rise + 0.02
let k1 = start - $cf - 0.012
let x_end = k1 + 0.024 / 0.05
set v0 = $&start
set k1 = $&k1
set xend = $&x_end
alter vv0 dc = $v0
alter vdir dc = -1
alter vk1 dc = $k1
alter vk2 dc = 100
dc vx 0 $xend 10m
let margin = v(reset_n) - 0.5 * v(vdd)
if margin[0] < 0
  echo threshold: RESET_N is not released above the rising edge
  quit 1
end
meas dc medium_fall find v(vdd) when margin=0 fall=1
* 4. the same, then 0.05 mV steps from 1 mV above the 0.5 mV edge to 1 mV under it
let k2 = $k1 + ($cf + 0.012 - medium_fall - 0.001) / 0.05
let x_end = k2 + 0.002 / 0.005
set k2 = $&k2
set xend = $&x_end
alter vk2 dc = $k2
alter vr2 dc = 0.005
dc vx 0 $xend 10m
let margin = v(reset_n) - 0.5 * v(vdd)
if margin[0] < 0
  echo threshold: RESET_N is not released above the rising edge
  quit 1
end
meas dc fall_edge find v(vdd) when margin=0 fall=1
set fall = $&fall_edge
* 5. rising sweep in 0.5 mV steps from 12 mV under the coarse rising edge to 12 mV above it,
*    started 5 mV under the falling edge
let start = fall_edge - 0.005
let k1 = $cr - start - 0.012
let x_end = k1 + 0.024 / 0.05
set v0 = $&start
set k1 = $&k1
set xend = $&x_end
alter vv0 dc = $v0
alter vdir dc = 1
alter vk1 dc = $k1
alter vk2 dc = 100
dc vx 0 $xend 10m
let margin = v(reset_n) - 0.5 * v(vdd)
if margin[0] > 0
  echo threshold: RESET_N is not in reset under the falling edge
  quit 1
end
meas dc rise_edge find v(vdd) when margin=0 rise=1
let rise_v = rise_edge
let fall_v = $fall
let hyst_mv = (rise_v - fall_v) * 1000
print fall_v rise_v hyst_mv
.endc
.end
