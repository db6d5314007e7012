bias_loop: loop current of bor_bias alone into a diode-connected NMOS
.options method=gear reltol=1e-4

* BIAS
VDD vdd 0 {vdd}
X1 vdd 0 vdd 0 ibr ibc ibh 0 bor_bias
* LOADS
* IB_REF into five 1.6u/10u in series, the reference leg's W/L, as one device
Vloop ibr ib 0
XML ib ib 0 0 sg13_lv_nmos w=1.6u l=50u
XMC ibc ibc 0 0 sg13_lv_nmos w=5u l=4u
XMH ibh ibh 0 0 sg13_lv_nmos w=5u l=4u

.control
op
let loop_na = i(Vloop) * 1e9
print loop_na
.endc
.end
