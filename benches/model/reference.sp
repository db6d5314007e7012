model reference: VREF of bor_bias with bor_reference near the trip, and its slope
* figures: vref0_v s_vref
* Loaded as in the top cell: the comparator and the holder draw IB_COMP and IB_HOLD.
.options method=gear reltol=1e-6 vntol=1e-9
VDD vdd 0 1.05
X1 vdd 0 vdd 0 ibr ibc ibh 0 bor_bias
X2 vdd 0 ibr vref bor_reference
XC vdd 0 vdd ibc vref vtap out bor_comparator
ETAP vtap 0 VOL = {V(vref) + 0.05}
XH vdd 0 vdd ibh hold_n bor_holder

.control
dc VDD 1.02 1.08 0.005
meas dc vref_low find v(vref) at=1.04
meas dc vref_mid find v(vref) at=1.05
let vref0_v = vref_mid
meas dc vref_high find v(vref) at=1.06
let s_vref = (vref_high - vref_low) / 0.02
print vref0_v s_vref
.endc
.end
