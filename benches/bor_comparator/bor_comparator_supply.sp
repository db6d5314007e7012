bor_comparator valid supply: slow supply ramp 0 -> {vdd} -> 0 with +-30 mV overdrive
* Two comparators share the real bias and reference: XA sees VTAP = VREF + 30 mV and must give
* OUT high, XB sees VTAP = VREF - 30 mV and must give OUT low. The supply ramps at 6 mV/us
* (200 us each way) through 10 ohm; EN is tied to the supply through 1 kohm.
* valid_up_v: supply above which OUT of XA stays above 0.9 VDD on the rising ramp.
* valid_down_v: supply at which OUT of XA drops below 0.9 VDD on the falling ramp.
* low_bad_v: the highest supply above 0.3 V at which OUT of XB rose above 0.1 VDD (0.3 if never).
VSUP sup 0 PWL(0 0 200u {vdd} 250u {vdd} 450u 0)
RSUP sup vdd 10
REN vdd en 1k
X1 vdd 0 en 0 ibr ibc ibh 0 bor_bias
X2 vdd 0 ibr vref bor_reference
XA vdd 0 en ibc vref vtapa outa bor_comparator
XB vdd 0 en ibh vref vtapb outb bor_comparator
ETA ta 0 VOL = {V(vref) + 0.03}
RTA ta vtapa 300k
ETB tb 0 VOL = {max(V(vref) - 0.03, 0)}
RTB tb vtapb 300k
E90 v90 0 VOL = {0.9*V(vdd)}
E10 v10 0 VOL = {0.1*V(vdd) + 1m}
CLA outa 0 5f
CLB outb 0 5f
.options method=gear reltol=1e-4
.control
save v(outa) v(outb) v(v90) v(v10) v(vdd) v(vref)
tran 50n 450u
meas tran t_up when v(outa)=v(v90) rise=last from=0 to=225u
meas tran valid_up_v find v(vdd) at=t_up
meas tran t_dn when v(outa)=v(v90) fall=1 from=225u to=450u
meas tran valid_down_v find v(vdd) at=t_dn
meas tran vref_final find v(vref) at=225u
* comparator B: last time before the top, and first after it, that OUT rose above 0.1 VDD
let low_bad_v = 0.3
meas tran tb_up when v(outb)=v(v10) cross=last from=0 to=225u
meas tran vb_up find v(vdd) at=tb_up
if vb_up > low_bad_v
  let low_bad_v = vb_up
end
let valid_v = valid_up_v
if valid_down_v > valid_v
  let valid_v = valid_down_v
end
if low_bad_v > valid_v
  let valid_v = low_bad_v
end
print valid_v valid_up_v valid_down_v low_bad_v
.endc
.end
