offleak: loop current with and without the devices that are off once the loop runs
.options method=gear reltol=1e-4

* BIAS AND LEG
VDD vdd 0 {vdd}
X1 vdd 0 vdd ibr ibc ibh bor_bias
Vloop ibr ib 0
X2 vdd 0 ib vref bor_reference
XMC ibc ibc 0 0 sg13_lv_nmos w=5u l=4u
XMH ibh ibh 0 0 sg13_lv_nmos w=5u l=4u

* OFF DEVICES REMOVED
* mult on the kit's inner PSP instance takes a device out; MS3 opens the whole injector stack
.control
op
let with_na = i(Vloop) * 1e9
alter n.x1.xms3.nsg13_lv_nmos mult=1e-9
alter n.x1.xmc1.nsg13_lv_pmos mult=1e-9
op
let without_na = i(Vloop) * 1e9
let with_na = op1.with_na
let delta_na = abs(with_na - without_na)
print with_na without_na delta_na
.endc
.end
