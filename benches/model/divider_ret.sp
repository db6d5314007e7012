model retention divider: VTAP / VRET of bor_divider_ret at each code, HYS low and high
* figures: ratio_low_ppm_c0 ... ratio_high_ppm_c31 (echoed)
* VDD at 1.2 V, VRET at 0.79 V, the programming target; RET_EN and the RTRIM pins through 1 kohm
* from VDD; VTAP loaded by the comparator's input device with its source near the tail's level.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
VDD vdd 0 1.2
VRET vret 0 0.79
REN vdd ret_en 1k
VHYS hysp 0 0
RHYS hysp hys 1k
VCODE code 0 0
BT0 t0p 0 V = V(vdd) * (floor((V(code)+0.5)/1) - 2*floor((V(code)+0.5)/2))
BT1 t1p 0 V = V(vdd) * (floor((V(code)+0.5)/2) - 2*floor((V(code)+0.5)/4))
BT2 t2p 0 V = V(vdd) * (floor((V(code)+0.5)/4) - 2*floor((V(code)+0.5)/8))
BT3 t3p 0 V = V(vdd) * (floor((V(code)+0.5)/8) - 2*floor((V(code)+0.5)/16))
BT4 t4p 0 V = V(vdd) * (floor((V(code)+0.5)/16) - 2*floor((V(code)+0.5)/32))
RT0 t0p rtrim0 1k
RT1 t1p rtrim1 1k
RT2 t2p rtrim2 1k
RT3 t3p rtrim3 1k
RT4 t4p rtrim4 1k
XDIV vdd 0 vret ret_en rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 hys vtap bor_divider_ret
VTAIL tail 0 0.25
XLOAD tail vtap tail 0 sg13_lv_nmos w=8u l=4u ng=1 m=1

.control
set noaskquit
dc vcode 0 31 1
let low = v(vtap) / v(vret)
alter @vhys[dc] = 1.2
dc vcode 0 31 1
let high = v(vtap) / v(vret)
let low = dc1.low
let n = 0
while n < 32
  let one = low[n] * 1e6
  let two = high[n] * 1e6
  echo "ratio_low_ppm_c$&n = $&one"
  echo "ratio_high_ppm_c$&n = $&two"
  let n = n + 1
end
.endc
.end
