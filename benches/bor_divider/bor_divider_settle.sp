bor_divider tap settling after a code change and on the 1.2 to 0.9 V dip

* SUPPLY: 1.2 V, dip to 0.9 V at 5 us with a 100 ns edge
VSUP sup 0 PWL(0 1.2 5u 1.2 5.1u 0.9)
RSUP sup vdd 10
VEN enp 0 PWL(0 1.2 5u 1.2 5.1u 0.9)
REN enp en 1k
VHYS hysp 0 0
RHYS hysp hys 1k

* TRIM: code 15 (01111) to code 16 (10000) at 2 us, every bit toggles
VT4 t4p 0 PWL(0 0 2u 0 2.1u 1.2 5u 1.2 5.1u 0.9)
VT3 t3p 0 PWL(0 1.2 2u 1.2 2.1u 0)
RT4 t4p trim4 1k
RT3 t3p trim3 1k
RT2 t3p trim2 1k
RT1 t3p trim1 1k
RT0 t3p trim0 1k

XDIV vdd 0 en trim4 trim3 trim2 trim1 trim0 hys vtap bor_divider

* comparator input device (8u/4u) as the VTAP load, its source near the tail's level
VTAIL tail 0 0.25
XLOAD tail vtap tail 0 sg13_lv_nmos w=8u l=4u ng=1 m=1

.options method=gear reltol=1e-5 vntol=1e-9
.ic v(vtap)=0.6

.control
save v(vtap) v(vdd)
tran 2n 9u uic
meas tran vtap_code_v find v(vtap) at=4.9u
meas tran vtap_dip_v find v(vtap) at=8.9u
let edge_code = vtap_code_v + 0.0005
let edge_dip = vtap_dip_v + 0.0005
meas tran t_code when v(vtap)=$&edge_code cross=last from=2u to=4.9u
meas tran t_dip when v(vtap)=$&edge_dip cross=last from=5u to=8.9u
let settle_code_us = (t_code - 2.05u) * 1e6
let settle_dip_us = (t_dip - 5.05u) * 1e6
let ratio_dip = vtap_dip_v / v(vdd)[length(v(vdd)) - 1]
print settle_code_us settle_dip_us vtap_code_v vtap_dip_v ratio_dip
.endc
.end
