bor_comparator alone: offset on a slow input ramp (0.2 mV/us), up then down
* Ideal bias current (246 nA) and an ideal VREF at 0.41 V (the bias's VREF at tt),
* so the figure belongs to the comparator alone.
* VTAP = VREF + ramp from a source through 300 kohm (the divider's node impedance).
VSUP vdd 0 {vdd}
VEN en 0 PWL(0 0 1u 0 1.1u {vdd})
IIB vdd ibc 246n
VREF vref 0 0.41
XC vdd 0 en ibc vref vtap out bor_comparator
* ramp: -20 mV until 60 us, up to +20 mV at 260 us, hold, down to -20 mV at 480 us
VRMP rmp 0 PWL(0 -0.02 60u -0.02 260u 0.02 280u 0.02 480u -0.02 500u -0.02)
ETAP tsrc 0 VOL = {V(vref) + V(rmp)}
RTAP tsrc vtap 300k
EDV dv 0 VOL = {V(vtap) - V(vref)}
EHF vhalf 0 VOL = {0.5*V(vdd)}
CL out 0 5f
.options method=gear reltol=1e-4
.control
save v(out) v(dv) v(vhalf) i(vsup)
tran 50n 500u
let offr = 1e9
let offf = 1e9
meas tran offr find v(dv) when v(out)=v(vhalf) rise=1 from=60u to=280u
meas tran offf find v(dv) when v(out)=v(vhalf) fall=1 from=280u to=500u
meas tran iq_low avg i(vsup) from=50u to=60u
let offset_rise_mv = offr*1000
let offset_fall_mv = offf*1000
let offset_mv = (offr+offf)*500
let idd_low_ua = -iq_low*1e6
if abs(offr) < 1
  if abs(offf) < 1
    print offset_mv offset_rise_mv offset_fall_mv
  end
end
print idd_low_ua
.endc
.end
