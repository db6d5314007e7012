model holder: HOLD_N and the supply-valid decision against a DC supply sweep, 0 to 1.32 V and back
* figures: hold_rise_v sv_rise_v sv_fall_v
* The real bias, supply through 10 ohm, EN tied to VDD through 1 kohm. DC sweeps leave the
* timer out (its capacitor is charged), so these are the switching points alone; the timer comes
* from holder_timer. HOLD_N follows the supply down once the decision drops, so only its rise is
* taken.
Vsup sup 0 0
Rsup sup vdd 10
Ren vdd en 1k
X1 vdd 0 en 0 ibr ibc ibh 0 bor_bias
X2 vdd 0 ibr vref bor_reference
XMC ibc ibc 0 0 sg13_lv_nmos w=2u l=2u
X3 vdd 0 en ibh hold_n bor_holder
.options method=gear reltol=1e-4 rshunt=1e12

.control
dc Vsup 0 1.32 2m
let hn = v(hold_n) - 0.5*v(vdd)
let dv = v(x3.dis) - 0.5*v(vdd)
meas dc hold_rise find v(vdd) when hn=0 rise=last
meas dc sv_rise find v(vdd) when dv=0 fall=last
let hold_rise_v = hold_rise
let sv_rise_v = sv_rise
dc Vsup 1.32 0 -2m
let dv = v(x3.dis) - 0.5*v(vdd)
meas dc sv_fall find v(vdd) when dv=0 rise=1
let sv_fall_v = sv_fall
let hold_rise_v = dc1.hold_rise_v
let sv_rise_v = dc1.sv_rise_v
print hold_rise_v sv_rise_v sv_fall_v
.endc
.end
