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
* A 1e12 ohm shunt on every node (1 pA at 1 V) lets the operating point converge at ss, -40 C,
* where several nodes carry only pA; it moves a threshold by about 0.04 mV.
.options method=gear reltol=1e-4 rshunt=1e12
* The holder's timer is open in DC, so an operating point found from scratch can hold HOLD_N
* low at 1.32 V (Monte Carlo samples stopped so). HOLD_N high with the timer node t charged is
* the state after power-up; the node set only starts Newton there, and the released check below
* still judges.
.nodeset v(xdut.hold_n)=1.32 v(xdut.xhold.t)=1.32

* SUPPLY AND PINS
* EN and each TRIM pin are tied to VDD or VSS through 1 kohm; an open side is 1 Tohm.
Vx x 0 0
Vv0 v0 0 1.32
Vdir dir 0 -1
Vk1 k1 0 1
Vk2 k2 0 1
Vr2 r2 0 0.05
Bsup vdd 0 V = V(v0) + V(dir) * (min(V(x), V(k1)) + 0.05 * (min(V(x), V(k2)) - min(V(x), V(k1)))
+ + V(r2) * max(V(x) - V(k2), 0))
Ren vdd en 1k
Rt4h vdd trim4 {trim4 > 0 ? 1k : 1T}
Rt4l trim4 0 {trim4 > 0 ? 1T : 1k}
Rt3h vdd trim3 {trim3 > 0 ? 1k : 1T}
Rt3l trim3 0 {trim3 > 0 ? 1T : 1k}
Rt2h vdd trim2 {trim2 > 0 ? 1k : 1T}
Rt2l trim2 0 {trim2 > 0 ? 1T : 1k}
Rt1h vdd trim1 {trim1 > 0 ? 1k : 1T}
Rt1l trim1 0 {trim1 > 0 ? 1T : 1k}
Rt0h vdd trim0 {trim0 > 0 ? 1k : 1T}
Rt0l trim0 0 {trim0 > 0 ? 1T : 1k}
Xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 reset_n assurebor
Xload load reset_n vdd 0 sg13g2_buf_4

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
