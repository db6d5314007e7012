bias_mc: loop current and VREF of bor_bias with bor_reference, one mismatch sample a run
.options method=gear reltol=1e-4

* BIAS AND LEG
VDD vdd 0 {vdd}
X1 vdd 0 vdd 0 ibr ibc ibh 0 bor_bias
Vloop ibr ib 0
X2 vdd 0 ib vref bor_reference

* LOADS LIKE THE TOP CELL
XMC ibc ibc 0 0 sg13_lv_nmos w=5u l=4u
XMH ibh ibh 0 0 sg13_lv_nmos w=5u l=4u

* IB_REF is a 1:1 copy of the loop current
.control
op
let loop_na = i(Vloop) * 1e9
let vref_mv = v(vref) * 1e3
print loop_na vref_mv
.endc
.end
