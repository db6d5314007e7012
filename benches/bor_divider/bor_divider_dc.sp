bor_divider trim sweep, hysteresis, supply current and tap leakage

* SUPPLY AND PINS
VSUP sup 0 1.05
RSUP sup vdd 10
VEN enp 0 1.05
REN enp en 1k
VHYS hysp 0 0
RHYS hysp hys 1k

* the trim pins are logic levels of the code, swept as a DC source
VCODE code 0 0
BT0 t0p 0 V = V(sup) * (floor((V(code)+0.5)/1) - 2*floor((V(code)+0.5)/2))
BT1 t1p 0 V = V(sup) * (floor((V(code)+0.5)/2) - 2*floor((V(code)+0.5)/4))
BT2 t2p 0 V = V(sup) * (floor((V(code)+0.5)/4) - 2*floor((V(code)+0.5)/8))
BT3 t3p 0 V = V(sup) * (floor((V(code)+0.5)/8) - 2*floor((V(code)+0.5)/16))
BT4 t4p 0 V = V(sup) * (floor((V(code)+0.5)/16) - 2*floor((V(code)+0.5)/32))
RT0 t0p trim0 1k
RT1 t1p trim1 1k
RT2 t2p trim2 1k
RT3 t3p trim3 1k
RT4 t4p trim4 1k

XDIV vdd 0 en trim4 trim3 trim2 trim1 trim0 hys vtap bor_divider

* comparator input device (8u/4u) as the VTAP load, its source near the tail's level
VTAIL tail 0 0.25
XLOAD tail vtap tail 0 sg13_lv_nmos w=8u l=4u ng=1 m=1

* unloaded copy, so that switch leakage shows apart from the load's gate current
VSUPB supb 0 1.05
RSUPB supb vddb 10
XDIVB vddb 0 en trim4 trim3 trim2 trim1 trim0 hys vtapb bor_divider

* REFERENCE AT THE CORNER SUPPLY
VREFSUP rsup 0 {vdd}
RREFSUP rsup rvdd 10
XBIAS rvdd 0 rvdd 0 ibref ibcomp ibhold 0 bor_bias
XREF rvdd 0 ibref vref bor_reference
VCOMP ibcomp 0 0
VHOLD ibhold 0 0

* tight tolerances: the tree nodes sit behind megaohms
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set noaskquit
let vref_design = 0.5814

* FALLING AND RISING THRESHOLDS, VDD = 1.05 V
dc vcode 0 31 1
let fall = vref_design * v(vdd) / v(vtap)
let vref_v = v(vref)[0]
alter @vhys[dc] = 1.05
dc vcode 0 31 1
let rise = vref_design * v(vdd) / v(vtap)
let hyst = (rise - dc1.fall) * 1000
let fall = dc1.fall
let step = (fall[1,31] - fall[0,30]) * 1000
let target = 1.050 + (dc1.v(code) - 15.5) * 0.0079
let error_pct = (fall / target - 1) * 100
let lowest_v = fall[0]
let highest_v = fall[31]
let step_max_mv = vecmax(step)
let step_min_mv = vecmin(step)
let hyst_min_mv = vecmin(hyst)
let hyst_max_mv = vecmax(hyst)
let error_max_pct = vecmax(abs(error_pct))
let scale = dc1.vref_v / vref_design
let hyst_min_corner_mv = hyst_min_mv * scale
let hyst_max_corner_mv = hyst_max_mv * scale
let n = 0
while n < 32
  let f = fall[n]
  let r = rise[n]
  echo "fall_v_c$&n = $&f"
  echo "rise_v_c$&n = $&r"
  let n = n + 1
end
print lowest_v highest_v step_max_mv step_min_mv hyst_min_mv hyst_max_mv error_max_pct
let vref_v = dc1.vref_v
print vref_v hyst_min_corner_mv hyst_max_corner_mv

* SUPPLY CURRENT AT 1.2 V, CODE 16
alter @vhys[dc] = 0
alter @vcode[dc] = 16
alter @vsup[dc] = 1.2
alter @vsupb[dc] = 1.2
alter @ven[dc] = 1.2
op
let idd_en_ua = -i(vsup) * 1e6
print idd_en_ua
alter @ven[dc] = 0
op
let idd_off_na = -i(vsup) * 1e9
print idd_off_na

* VTAP DRIFT: CORNER TEMPERATURE AGAINST 27 C, CODES 0 AND 31, EN HIGH, 1.32 V
* holds switch leakage, the load's gate current and the contact resistance's own tempco
alter @ven[dc] = 1.32
alter @vsup[dc] = 1.32
alter @vsupb[dc] = 1.32
dc vcode 0 31 31
let hot = v(vtap) / v(vdd)
let hotb = v(vtapb) / v(vddb)
option temp = 27
dc vcode 0 31 31
let shift = (dc3.hot - v(vtap) / v(vdd)) * 1.32 * 1000
let shiftb = (dc3.hotb - v(vtapb) / v(vddb)) * 1.32 * 1000
let drift_c0_mv = shift[0]
let drift_c31_mv = shift[1]
let drift_unloaded_c0_mv = shiftb[0]
let drift_unloaded_c31_mv = shiftb[1]
print drift_c0_mv drift_c31_mv drift_unloaded_c0_mv drift_unloaded_c31_mv
.endc
.end
