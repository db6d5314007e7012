bor_divider_ret back-powering: VRET up with VDD off, and VRET off with VDD up
* figures: iret_bp_ua, vdd_bp_mv (pins at 0 V), iret_bp_pin_ua, vdd_bp_pin_mv (pins at VDD's
* node); with VRET at 0 V and VDD at the corner's supply, the largest current driven into VRET
* over the 32 codes: iret_unpowered_off_na (RET_EN low), iret_unpowered_on_na (RET_EN high, HYS
* high or low)
* With VDD at 0 V every code pin and RET_EN sit at VDD's level, 0 V: one pin state covers all codes.

* VDD OFF, VRET AT 0.99 V
VOFF off 0 0
RVDD off vdd 100k
VRETS vret 0 0.99
VPIN pinp 0 0
* pins at 0 V through 1 kohm; SEL moves them onto VDD's own node
BSEL pin 0 V = V(sel) > 0.5 ? V(vdd) : V(pinp)
VSEL sel 0 0
RE pin ret_en 1k
RH pin hys 1k
R0 pin rtrim0 1k
R1 pin rtrim1 1k
R2 pin rtrim2 1k
R3 pin rtrim3 1k
R4 pin rtrim4 1k
XDIV vdd 0 vret ret_en rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 hys vtap bor_divider_ret
* comparator input device (16u/8u) on VTAP, its tail at VSS with VDD off
XLOAD 0 vtap 0 0 sg13_lv_nmos w=16u l=8u ng=1 m=1

* VDD AT THE CORNER'S SUPPLY, VRET AT 0 V
VSUPB vddb 0 {vdd}
VRETB vretb 0 0
VENB enp 0 {vdd}
REB enp ret_enb 1k
VHYSB hysp 0 {vdd}
RHB hysp hysb 1k
VCODE code 0 0
BT0 t0p 0 V = V(vddb) * (floor((V(code)+0.5)/1) - 2*floor((V(code)+0.5)/2))
BT1 t1p 0 V = V(vddb) * (floor((V(code)+0.5)/2) - 2*floor((V(code)+0.5)/4))
BT2 t2p 0 V = V(vddb) * (floor((V(code)+0.5)/4) - 2*floor((V(code)+0.5)/8))
BT3 t3p 0 V = V(vddb) * (floor((V(code)+0.5)/8) - 2*floor((V(code)+0.5)/16))
BT4 t4p 0 V = V(vddb) * (floor((V(code)+0.5)/16) - 2*floor((V(code)+0.5)/32))
RB0 t0p rtrim0b 1k
RB1 t1p rtrim1b 1k
RB2 t2p rtrim2b 1k
RB3 t3p rtrim3b 1k
RB4 t4p rtrim4b 1k
XDIVB vddb 0 vretb ret_enb rtrim4b rtrim3b rtrim2b rtrim1b rtrim0b hysb vtapb bor_divider_ret
* comparator input device with its tail near its working level
VTAILB tailb 0 0.1
XLOADB tailb vtapb tailb 0 sg13_lv_nmos w=16u l=8u ng=1 m=1

.options reltol=1e-6 vntol=1e-7 abstol=1e-13

.control
set noaskquit

* PINS AT 0 V
op
let iret_bp_ua = -i(vrets) * 1e6
let vdd_bp_mv = v(vdd) * 1000
print iret_bp_ua vdd_bp_mv

* PINS ON VDD'S NODE
alter @vsel[dc] = 1
op
let iret_bp_pin_ua = -i(vrets) * 1e6
let vdd_bp_pin_mv = v(vdd) * 1000
print iret_bp_pin_ua vdd_bp_pin_mv

* VRET UNPOWERED: EVERY CODE; RET_EN LOW (RET_N LOW, SO HYS HIGH), THEN RET_EN HIGH
alter @venb[dc] = 0
dc vcode 0 31 1
let inj = vecmax(abs(i(vretb)))
let iret_unpowered_off_na = inj * 1e9
print iret_unpowered_off_na
alter @venb[dc] = $&v(vddb)[0]
dc vcode 0 31 1
let inj = vecmax(abs(i(vretb)))
set inj_a = "$&inj"
alter @vhysb[dc] = 0
dc vcode 0 31 1
let inj = vecmax(abs(i(vretb)))
if $inj_a > inj
  let inj = $inj_a
end
let iret_unpowered_on_na = inj * 1e9
print iret_unpowered_on_na
.endc
.end
