vref_supply: VREF of bor_bias with bor_reference against the supply
.options method=gear reltol=1e-4

* BIAS AND LEG
VDD vdd 0 {vdd}
X1 vdd 0 vdd 0 ibr ibc ibh 0 bor_bias
X2 vdd 0 ibr vref bor_reference

* LOADS LIKE THE TOP CELL
* comparator bias diode and holder mirror diode
XMC ibc ibc 0 0 sg13_lv_nmos w=5u l=4u
XMH ibh ibh 0 0 sg13_lv_nmos w=5u l=4u

.control
dc VDD 0.9 1.32 0.01
let s_all = deriv(v(vref))
let s = vecmax(s_all)
meas dc vref_105 find v(vref) at=1.05
meas dc vref_120 find v(vref) at=1.2
let vref_105_mv = vref_105 * 1e3
let vref_120_mv = vref_120 * 1e3
print vref_105_mv vref_120_mv s
.endc
.end
