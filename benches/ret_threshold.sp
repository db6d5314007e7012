ret_threshold: falling and rising thresholds of the retention channel at one pair of codes
* figures: ret_fall_v ret_rise_v ret_hyst_mv
*
* DC sweeps of VRET at the supply VS (the header's vdd), reached from 1.32 V with RESET_N
* released; the limit of an arbitrarily slow ramp. A run in which RESET_N is low anywhere, or RET_N
* is low before VRET falls, stops without a figure. A coarse sweep finds the edge to 10 mV, the
* next to 0.5 mV and the last to 0.05 mV; the rising edge is found to 0.5 mV, each rising sweep
* started under the falling edge.
@HEADER@
.include @NETLIST@
.include @ROOT@/top/assurebor.spice
@TRIM@
.include @ROOT@/benches/ret_circuit.inc

.control
* Both margins are lifted by 10 V during the power-up and the walk of VDD, so that only the
* VRET leg can cross zero.
* 1. coarse falling sweep of VRET from 0.95 V
alter vr0 dc = 0.95
alter vdir dc = -1
alter vk1 dc = 1
alter vk2 dc = 1
dc vx 0 0.8 10m
let main_margin = v(reset_n) - 0.5 * v(vdd) + 10 * (v(x) lt 0.445)
let margin = v(ret_n) - 0.5 * v(vdd) + 10 * (v(x) lt 0.445)
if vecmin(main_margin) < 0
  echo ret_threshold: RESET_N is not released at the supply
  quit 1
end
if margin[45] < 0
  echo ret_threshold: RET_N is not released before VRET moves
  quit 1
end
meas dc coarse_fall find v(vret) when margin=0 fall=1
set cf = $&coarse_fall
let start = coarse_fall - 0.02
let span = 0.45 + 0.95 - start
set r0 = $&start
set xend = $&span
* 2. coarse rising sweep from 20 mV under the coarse falling edge
alter vr0 dc = $r0
alter vdir dc = 1
dc vx 0 $xend 10m
let main_margin = v(reset_n) - 0.5 * v(vdd) + 10 * (v(x) lt 0.445)
let margin = v(ret_n) - 0.5 * v(vdd) + 10 * (v(x) lt 0.445)
if vecmin(main_margin) < 0
  echo ret_threshold: RESET_N is not released at the supply
  quit 1
end
if margin[45] > 0
  echo ret_threshold: RET_N is not low before VRET moves
  quit 1
end
meas dc coarse_rise find v(vret) when margin=0 rise=1
set cr = $&coarse_rise
* 3. falling sweep in 0.5 mV steps from 12 mV above the coarse edge to 12 mV under it,
*    started 20 mV above the coarse rising edge
let start = coarse_rise + 0.02
let k1 = start - $cf - 0.012
let x_end = 0.45 + k1 + 0.024 / 0.05
set r0 = $&start
set k1 = $&k1
set xend = $&x_end
alter vr0 dc = $r0
alter vdir dc = -1
alter vk1 dc = $k1
alter vk2 dc = 100
dc vx 0 $xend 10m
let main_margin = v(reset_n) - 0.5 * v(vdd) + 10 * (v(x) lt 0.445)
let margin = v(ret_n) - 0.5 * v(vdd) + 10 * (v(x) lt 0.445)
if vecmin(main_margin) < 0
  echo ret_threshold: RESET_N is not released at the supply
  quit 1
end
if margin[45] < 0
  echo ret_threshold: RET_N is not released before VRET moves
  quit 1
end
meas dc medium_fall find v(vret) when margin=0 fall=1
* 4. the same, then 0.05 mV steps from 1 mV above the 0.5 mV edge to 1 mV under it
let k2 = $k1 + ($cf + 0.012 - medium_fall - 0.001) / 0.05
let x_end = 0.45 + k2 + 0.002 / 0.005
set k2 = $&k2
set xend = $&x_end
alter vk2 dc = $k2
alter vr2 dc = 0.005
dc vx 0 $xend 10m
let main_margin = v(reset_n) - 0.5 * v(vdd) + 10 * (v(x) lt 0.445)
let margin = v(ret_n) - 0.5 * v(vdd) + 10 * (v(x) lt 0.445)
if vecmin(main_margin) < 0
  echo ret_threshold: RESET_N is not released at the supply
  quit 1
end
if margin[45] < 0
  echo ret_threshold: RET_N is not released before VRET moves
  quit 1
end
meas dc fall_edge find v(vret) when margin=0 fall=1
set fall = $&fall_edge
* 5. rising sweep in 0.5 mV steps from 12 mV under the coarse rising edge to 12 mV above it,
*    started 5 mV under the falling edge
let start = fall_edge - 0.005
let k1 = $cr - start - 0.012
let x_end = 0.45 + k1 + 0.024 / 0.05
set r0 = $&start
set k1 = $&k1
set xend = $&x_end
alter vr0 dc = $r0
alter vdir dc = 1
alter vk1 dc = $k1
alter vk2 dc = 100
alter vr2 dc = 0.05
dc vx 0 $xend 10m
let main_margin = v(reset_n) - 0.5 * v(vdd) + 10 * (v(x) lt 0.445)
let margin = v(ret_n) - 0.5 * v(vdd) + 10 * (v(x) lt 0.445)
if vecmin(main_margin) < 0
  echo ret_threshold: RESET_N is not released at the supply
  quit 1
end
if margin[45] > 0
  echo ret_threshold: RET_N is not low before VRET moves
  quit 1
end
meas dc rise_edge find v(vret) when margin=0 rise=1
let ret_rise_v = rise_edge
let ret_fall_v = $fall
let ret_hyst_mv = (ret_rise_v - ret_fall_v) * 1000
print ret_fall_v ret_rise_v ret_hyst_mv
.endc
.end
