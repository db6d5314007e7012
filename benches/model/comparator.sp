model comparator: offset of bor_comparator at the trip, VTAP swept down and up through VREF
* figures: offset_fall_mv offset_rise_mv
* Supply at 1.05 V, the real bias and reference; VTAP = VREF + dv from a 300 kohm source (the
* divider's node impedance).
* The series enable clamps in bor_bias leave nodes that only off devices touch; a 1e12 ohm shunt
* on every node (1 pA at 1 V) keeps the operating point at the trip solvable (slow corner).
.options method=gear reltol=1e-6 vntol=1e-9 rshunt=1e12
VDD vdd 0 1.05
X1 vdd 0 vdd 0 ibr ibc ibh 0 bor_bias
X2 vdd 0 ibr vref bor_reference
XH vdd 0 vdd ibh hold_n bor_holder
XC vdd 0 vdd ibc vref vtap out bor_comparator
VDV dv 0 0
ETAP tsrc 0 VOL = {V(vref) + V(dv)}
RTAP tsrc vtap 300k
EHF vhalf 0 VOL = {0.5*V(vdd)}

.control
dc VDV 0.01 -0.01 -0.05m
let margin = v(out) - v(vhalf)
meas dc offset_fall find v(dv) when margin=0 fall=1
let offset_fall_mv = offset_fall * 1000
dc VDV -0.01 0.01 0.05m
let margin = v(out) - v(vhalf)
meas dc offset_rise find v(dv) when margin=0 rise=1
let offset_rise_mv = offset_rise * 1000
let offset_fall_mv = dc1.offset_fall_mv
print offset_fall_mv offset_rise_mv
.endc
.end
