offleak: loop current with and without the devices that are off once the loop runs
.options method=gear reltol=1e-4
VDD vdd 0 {vdd}

* BIAS AS DRAWN
X1 vdd 0 vdd 0 ibr1 ibc1 ibh1 0 bor_bias
Vloop1 ibr1 ib1 0
X1r vdd 0 ib1 vref1 bor_reference
XMC1 ibc1 ibc1 0 0 sg13_lv_nmos w=5u l=4u
XMH1 ibh1 ibh1 0 0 sg13_lv_nmos w=5u l=4u

* BIAS LESS MS3 AND THE ENABLE CLAMPS MC1 TO MC5
* MS3 opens the whole injector stack; with no start-up the loop is guided to its operating point
X2 vdd 0 vdd 0 ibr2 ibc2 ibh2 ibt2 bor_bias_bare
Vloop2 ibr2 ib2 0
X2r vdd 0 ib2 vref2 bor_reference
XMC2 ibc2 ibc2 0 0 sg13_lv_nmos w=5u l=4u
XMH2 ibh2 ibh2 0 0 sg13_lv_nmos w=5u l=4u
.nodeset v(x2.vp)={vdd-0.5}

.control
op
let with_na = i(Vloop1) * 1e9
let without_na = i(Vloop2) * 1e9
let delta_na = abs(with_na - without_na)
print with_na without_na delta_na
.endc
.end
