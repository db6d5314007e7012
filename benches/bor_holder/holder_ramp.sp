bor_holder: switching supply of HOLD_N on a slow ramp 0 -> {vdd} -> 0
* 0.1 V/ms both ways from 0.6 to 0.95 V, where every corner switches, so that the timer adds at
* most about 10 mV to the rise; 0 to 0.6 V and 0.95 V to the supply in tens of microseconds.
* Fed from the real bias; supply through 10 ohm; EN tied to VDD through 1 kohm.
* detector_rise_v / detector_fall_v: the supply-level detector alone (node invalid).
Vsup sup 0 PWL(0 0 60u 0.6 3560u 0.95 3600u {vdd} 3800u {vdd} 3840u 0.95 7340u 0.6 7400u 0)
Rsup sup vdd 10
Ren vdd en 1k
X1 vdd 0 en 0 ibr ibc ibh 0 bor_bias
X2 vdd 0 ibr vref bor_reference
XMC ibc ibc 0 0 sg13_lv_nmos w=2u l=2u
X3 vdd 0 en ibh hold_n bor_holder
Cl hold_n 0 10f
.options method=gear reltol=1e-4

* A larger step stops on the detector's flip (ngspice retries from a failed iterate).
.control
save v(vdd) v(hold_n) v(x3.invalid)
tran 0.07u 7400u
let hn = v(hold_n) - 0.5*v(vdd)
let dv = v(x3.invalid) - 0.5*v(vdd)
meas tran holder_rise_v find v(vdd) when hn=0 rise=1 td=100u
meas tran holder_fall_v find v(vdd) when hn=0 fall=1 td=3.8m
print holder_rise_v holder_fall_v
meas tran t_detector_rise when dv=0 cross=last from=100u to=3.7m
meas tran detector_rise_v find v(vdd) at=t_detector_rise
meas tran detector_fall_v find v(vdd) when dv=0 rise=1 td=3.8m
print detector_rise_v detector_fall_v
.endc
.end
