bor_comparator delay: large overdrive step with the supply dip, and 10 mV overdrive steps
* Supply through 10 ohm with 100 ns edges: {vdd}, dips to 0.9 V at 60 us for 20 us.
* VTAP = VREF + overdrive from a source through 300 kohm (the divider's node impedance).
* Large step: +80 mV to -85 mV in 100 ns together with the dip, back to +80 mV with its recovery.
* Small steps at the corner's supply: +10 mV to -10 mV at 100 us, back to +10 mV at 130 us.
* EN falls at 160 us (100 ns edge): OUT must go low and the comparator current stop.
* Each delay runs from VTAP crossing VREF to OUT crossing half the supply.
VSUP sup 0 PWL(0 {vdd} 60u {vdd} 60.1u 0.9 80u 0.9 80.1u {vdd})
RSUP sup vdd 10
VEN enr 0 PWL(0 0 1u 0 1.1u {vdd} 160u {vdd} 160.1u 0)
REN enr en 1k
X1 vdd 0 en 0 ibr ibc ibh 0 bor_bias
X2 vdd 0 ibr vref bor_reference
XMH ibh ibh 0 0 sg13_lv_nmos w=5u l=4u ng=1 m=1
VIC vdd vddc 0
XC vddc 0 en ibc vref vtap out bor_comparator
VOD od 0 PWL(0 0.08 60u 0.08 60.1u -0.085 80u -0.085 80.1u 0.08 90u 0.08 90.1u 0.01 100u 0.01 100.1u -0.01 130u -0.01 130.1u 0.01 180u 0.01)
ETAP tsrc 0 VOL = {V(vref) + V(od)}
RTAP tsrc vtap 300k
EDV dv 0 VOL = {V(vtap) - V(vref)}
EHF vhalf 0 VOL = {0.5*V(vdd)}
CL out 0 5f
.options method=gear reltol=1e-4
.control
save v(out) v(dv) v(vhalf) v(vdd) v(xc.tail) v(xc.d1) v(xc.d2) i(vic) v(vref)
tran 20n 180u
meas tran tin_f when v(dv)=0 fall=1 from=59u to=61u
meas tran tout_f when v(out)=v(vhalf) fall=1 from=59u to=80u
meas tran tin_r when v(dv)=0 rise=1 from=79u to=81u
meas tran tout_r when v(out)=v(vhalf) rise=1 from=79u to=100u
meas tran tin_sf when v(dv)=0 fall=1 from=99u to=101u
meas tran tout_sf when v(out)=v(vhalf) fall=1 from=99u to=130u
meas tran tin_sr when v(dv)=0 rise=1 from=129u to=131u
meas tran tout_sr when v(out)=v(vhalf) rise=1 from=129u to=160u
let delay_fall_us = (tout_f - tin_f)*1e6
let delay_rise_us = (tout_r - tin_r)*1e6
let delay_small_fall_us = (tout_sf - tin_sf)*1e6
let delay_small_rise_us = (tout_sr - tin_sr)*1e6
* headroom during the dip (supply 0.9 V, all the tail current in the VREF side)
meas tran vtail_dip avg v(xc.tail) from=75u to=79u
meas tran vd1_dip avg v(xc.d1) from=75u to=79u
meas tran vref_dip avg v(vref) from=75u to=79u
meas tran vdd_dip avg v(vdd) from=75u to=79u
* output levels and the EN-low state
meas tran out_high avg v(out) from=55u to=59u
meas tran out_low avg v(out) from=75u to=79u
meas tran idd_on avg i(vic) from=55u to=59u
meas tran idd_off avg i(vic) from=175u to=180u
meas tran out_off max v(out) from=165u to=180u
let tail_vds_dip_mv = vtail_dip*1000
let pair_vds_dip_mv = (vd1_dip - vtail_dip)*1000
let vref_dip_mv = vref_dip*1000
let out_high_v = out_high
let out_low_mv = out_low*1000
let idd_on_ua = idd_on*1e6
let idd_off_na = idd_off*1e9
let out_off_mv = out_off*1000
print tail_vds_dip_mv pair_vds_dip_mv vref_dip_mv vdd_dip out_high_v out_low_mv idd_on_ua idd_off_na out_off_mv
print delay_fall_us delay_rise_us delay_small_fall_us delay_small_rise_us
.endc
.end
