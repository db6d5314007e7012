bor_divider_ret code table, hysteresis, VRET current and tap drift
* Thresholds on VRET from the tap ratio and VREF of bias and reference at the corner's supply,
* comparator offset left out: fall = VREF / k(code) with HYS low, rise with HYS high.
* figures: fall_v_cNN, rise_v_cNN, ratio_low_ppm_cNN, ratio_high_ppm_cNN (echoed), lowest_v,
* highest_v, step_max_mv, step_min_mv, hyst_min_mv, hyst_max_mv, hyst_c16_mv, vref_v,
* iret_on_ua, iret_off_na, drift_c0_mv, drift_c31_mv, drift_vth_c0_mv, drift_vth_c31_mv

* SUPPLIES AND PINS
VSUP sup 0 {vdd}
RSUP sup vdd 10
VRETS vret 0 {vret}
VEN enp 0 {vdd}
REN enp ret_en 1k
VHYS hysp 0 0
RHYS hysp hys 1k

* code pins at VDD's logic levels, swept as a DC source
VCODE code 0 0
BT0 t0p 0 V = V(sup) * (floor((V(code)+0.5)/1) - 2*floor((V(code)+0.5)/2))
BT1 t1p 0 V = V(sup) * (floor((V(code)+0.5)/2) - 2*floor((V(code)+0.5)/4))
BT2 t2p 0 V = V(sup) * (floor((V(code)+0.5)/4) - 2*floor((V(code)+0.5)/8))
BT3 t3p 0 V = V(sup) * (floor((V(code)+0.5)/8) - 2*floor((V(code)+0.5)/16))
BT4 t4p 0 V = V(sup) * (floor((V(code)+0.5)/16) - 2*floor((V(code)+0.5)/32))
RT0 t0p rtrim0 1k
RT1 t1p rtrim1 1k
RT2 t2p rtrim2 1k
RT3 t3p rtrim3 1k
RT4 t4p rtrim4 1k

XDIV vdd 0 vret ret_en rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 hys vtap bor_divider_ret

* comparator input device (16u/8u) as the VTAP load
VTAIL tail 0 0.1
XLOAD tail vtap tail 0 sg13_lv_nmos w=16u l=8u ng=1 m=1

* REFERENCE AT THE CORNER SUPPLY
VREFSUP rsup 0 {vdd}
RREFSUP rsup rvdd 10
XBIAS rvdd 0 rvdd 0 ibref ibcomp ibhold 0 bor_bias
XREF rvdd 0 ibref vref bor_reference
VCOMP ibcomp 0 0
VHOLD ibhold 0 0

* tap ratio to 0.2 ppm; tighter node tolerances only send Newton's iterates past the rppd model's vmax
.options reltol=1e-6 vntol=1e-7 abstol=1e-13

.control
set noaskquit

* TAP RATIO, HYS LOW AND HIGH, VRET AT THE CORNER LEVEL
dc vcode 0 31 1
let vdd_v = v(sup)[0]
let vret_v = v(vret)[0]
set vdd_s = "$&vdd_v"
set vret_s = "$&vret_v"
let low = v(vtap) / v(vret)
let vref_v = v(vref)[0]
alter @vhys[dc] = $vdd_s
dc vcode 0 31 1
let high = v(vtap) / v(vret)
let low = dc1.low
let vref_v = dc1.vref_v
set vref_s = "$&vref_v"

* THRESHOLDS ON VRET
let fall = vref_v / low
let rise = vref_v / high
let hyst = (rise - fall) * 1000
let step = (fall[1,31] - fall[0,30]) * 1000
let lowest_v = fall[0]
let highest_v = fall[31]
let step_max_mv = vecmax(step)
let step_min_mv = vecmin(step)
let hyst_min_mv = vecmin(hyst)
let hyst_max_mv = vecmax(hyst)
let hyst_c16_mv = hyst[16]
let n = 0
while n < 32
  let f = fall[n]
  let r = rise[n]
  let one = low[n] * 1e6
  let two = high[n] * 1e6
  echo "fall_v_c$&n = $&f"
  echo "rise_v_c$&n = $&r"
  echo "ratio_low_ppm_c$&n = $&one"
  echo "ratio_high_ppm_c$&n = $&two"
  let n = n + 1
end
print vref_v lowest_v highest_v step_max_mv step_min_mv hyst_min_mv hyst_max_mv hyst_c16_mv

* VRET CURRENT AT 0.9 V, CODE 16
alter @vhys[dc] = 0
alter @vcode[dc] = 16
alter @vrets[dc] = 0.9
op
let iret_on_ua = -i(vrets) * 1e6
print iret_on_ua
* RET_EN low: RET_N is low, so HYS is high
alter @ven[dc] = 0
alter @vhys[dc] = $vdd_s
op
let iret_off_na = -i(vrets) * 1e9
print iret_off_na

* TAP DRIFT: CORNER TEMPERATURE AGAINST 27 C, CODES 0 AND 31, VRET AT THE CORNER LEVEL
* switch leakage, the load's gate current and the contact resistance's own tempco
alter @ven[dc] = $vdd_s
alter @vhys[dc] = 0
alter @vrets[dc] = $vret_s
dc vcode 0 31 31
let hot = v(vtap) / v(vret)
let hot0 = hot[0]
let hot31 = hot[1]
set hot0_s = "$&hot0"
set hot31_s = "$&hot31"
option temp = 27
dc vcode 0 31 31
let cold = v(vtap) / v(vret)
let hot = vector(2)
let hot[0] = $hot0_s
let hot[1] = $hot31_s
let vref_v = $vref_s
let shift = (hot - cold) * $vret_s * 1000
let drift_c0_mv = shift[0]
let drift_c31_mv = shift[1]
* the same as a shift of the falling threshold at the corner's VREF
let shift_vth = (vref_v / hot - vref_v / cold) * 1000
let drift_vth_c0_mv = shift_vth[0]
let drift_vth_c31_mv = shift_vth[1]
print drift_c0_mv drift_c31_mv drift_vth_c0_mv drift_vth_c31_mv
.endc
.end
