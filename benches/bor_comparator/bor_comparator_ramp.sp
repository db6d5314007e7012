bor_comparator offset on a slow input ramp (0.2 mV/us), up then down, and idle current
* Supply through 10 ohm; EN through 1 kohm with a 100 ns edge.
* The comparator is fed by the real bias (IB_COMP) and the real reference (IB_REF -> VREF).
* VTAP = VREF + ramp from a source through 300 kohm (the divider's node impedance).
VSUP sup 0 {vdd}
RSUP sup vdd 10
VEN enr 0 PWL(0 0 1u 0 1.1u {vdd})
REN enr en 1k
X1 vdd 0 en 0 ibr ibc ibh 0 bor_bias
X2 vdd 0 ibr vref bor_reference
* the holder's bias output is loaded by a diode-connected NMOS, as a real sink would do
XMH ibh ibh 0 0 sg13_lv_nmos w=5u l=4u ng=1 m=1
* ammeter: comparator supply current alone
VIC vdd vddc 0
XC vddc 0 en ibc vref vtap out bor_comparator
* ramp: -20 mV until 60 us, up to +20 mV at 260 us, hold, down to -20 mV at 480 us (0.2 mV/us)
VRMP rmp 0 PWL(0 -0.02 60u -0.02 260u 0.02 280u 0.02 480u -0.02 500u -0.02)
ETAP tsrc 0 VOL = {V(vref) + V(rmp)}
RTAP tsrc vtap 300k
EDV dv 0 VOL = {V(vtap) - V(vref)}
EHF vhalf 0 VOL = {0.5*V(vdd)}
CL out 0 5f
.options method=gear reltol=1e-4
.control
save v(out) v(dv) v(vhalf) v(vdd) i(vic) v(vref)
tran 50n 500u
let offr = 1e9
let offf = 1e9
let iq_low = 1e9
let iq_high = 1e9
meas tran tr1 when v(out)=v(vhalf) rise=1 from=60u to=280u
meas tran tf1 when v(out)=v(vhalf) fall=1 from=280u to=500u
meas tran offr find v(dv) when v(out)=v(vhalf) rise=1 from=60u to=280u
meas tran offf find v(dv) when v(out)=v(vhalf) fall=1 from=280u to=500u
meas tran iq_low avg i(vic) from=50u to=60u
meas tran iq_high avg i(vic) from=270u to=280u
meas tran vref_v avg v(vref) from=50u to=60u
* chatter: the last crossing in either half of the ramp is not the first one
meas tran trl when v(out)=v(vhalf) rise=last from=60u to=280u
meas tran tfl when v(out)=v(vhalf) fall=last from=280u to=500u
let offset_rise_mv = offr*1000
let offset_fall_mv = offf*1000
let offset_mv = (offr+offf)*500
let idd_low_ua = iq_low*1e6
let idd_high_ua = iq_high*1e6
let idd_ua = (idd_low_ua + idd_high_ua)/2
let vref_mv = vref_v*1000
let chatter = 0
if trl - tr1 > 1n
  let chatter = chatter + 1
end
if tfl - tf1 > 1n
  let chatter = chatter + 1
end
if abs(offr) < 1
  if abs(offf) < 1
    print offset_mv offset_rise_mv offset_fall_mv
  end
end
print idd_ua idd_low_ua idd_high_ua vref_mv chatter
.endc
.end
