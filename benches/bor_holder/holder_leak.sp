bor_holder: discharge path leakage against the timer's charging current
* The timer devices of bor_holder as drawn in its schematic: charge stack MT1..MT8, discharge MD1/MD2
* with the lift MM1..MM4 on m, all from the PMOS diode MP0 at 60 nA. dis is low (timer running).
* leak_ratio: current into MD1's drain over the charging current, worst of t = 0.3 to 1.1 V.
Vd vdd 0 {vdd}
Ipb pb 0 60n
XMP0 pb pb vdd vdd sg13_lv_pmos w=0.5u l=4u
XMT1 tc1 pb vdd vdd sg13_lv_pmos w=0.5u l=4u
XMT2 tc2 pb tc1 vdd sg13_lv_pmos w=0.5u l=4u
XMT3 tc3 pb tc2 vdd sg13_lv_pmos w=0.5u l=4u
XMT4 tc4 pb tc3 vdd sg13_lv_pmos w=0.5u l=4u
XMT5 tc5 pb tc4 vdd sg13_lv_pmos w=0.5u l=4u
XMT6 tc6 pb tc5 vdd sg13_lv_pmos w=0.5u l=4u
XMT7 tc7 pb tc6 vdd sg13_lv_pmos w=0.5u l=4u
XMT8 tch pb tc7 vdd sg13_lv_pmos w=0.5u l=4u
Vch tch t 0
Vt t 0 0.3
Vdl t td 0
XMD1 td dis m 0 sg13_lv_nmos w=1u l=0.18u
XMD2 m dis 0 0 sg13_lv_nmos w=1u l=0.18u
XMM1 mc1 pb vdd vdd sg13_lv_pmos w=0.5u l=4u
XMM2 mc2 pb mc1 vdd sg13_lv_pmos w=0.5u l=4u
XMM3 mc3 pb mc2 vdd sg13_lv_pmos w=0.5u l=4u
XMM4 m pb mc3 vdd sg13_lv_pmos w=0.5u l=4u
Vdis dis 0 0

.control
dc vt 0.3 1.1 0.1
let ratio = abs(i(vdl))/i(vch)
meas dc leak_ratio max ratio
meas dc i_charge min i(vch)
let i_charge_na = i_charge*1e9
print leak_ratio i_charge_na
.endc
.end
