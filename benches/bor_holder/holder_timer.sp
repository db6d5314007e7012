bor_holder: start-up timer, EN restart, 0.9 V dip, 0.5 V fall and restart, supply current
* The holder is fed from the real bias (IB_HOLD) and the real reference load on IB_REF.
* Supply through 10 ohm, EN through 1 kohm with 100 ns edges.
* 1.1 us   VDD reaches {vdd} after a 1 us ramp from 0        -> timer_us
* 300 us   EN falls; 320 us EN rises                          -> timer_en_us
* 650 us   dip {vdd} -> 0.9 V, 100 ns edges, 20 us             -> dip_hold_min_v
* 750 us   fall to 0.5 V in 1 us, 5 us there, 1 us up to 1.0 V -> restart_us, restart_low_us
.param tdip=650u tfall=750u
Vsup sup 0 PWL(0 0 0.1u 0 1.1u {vdd} {tdip} {vdd} {tdip+0.1u} 0.9 {tdip+20.1u} 0.9 {tdip+20.2u} {vdd}
+ {tfall} {vdd} {tfall+1u} 0.5 {tfall+6u} 0.5 {tfall+7u} 1.0 1.4m 1.0)
Rsup sup vdd 10
Ven ens 0 PWL(0 {vdd} 300u {vdd} 300.1u 0 320u 0 320.1u {vdd} 1.4m {vdd})
Ren ens en 1k
* bias and reference, the holder's own supply through an ammeter
X1 vdd 0 en ibr ibc ibh bor_bias
X2 vdd 0 ibr vref bor_reference
XMC ibc ibc 0 0 sg13_lv_nmos w=2u l=2u
Vih vdd vddh 0
X3 vddh 0 en ibh hold_n bor_holder
Cl hold_n 0 10f
.options method=gear reltol=1e-4
.control
save v(vdd) v(en) v(hold_n) v(x3.t) i(vih)
tran 20n 1.2m
let vh = v(hold_n)
let half = 0.5*v(vdd)
meas tran t_up when v(hold_n)=0.5 rise=1 td=1.1u
let timer_us = (t_up - 1.1e-6)*1e6
print timer_us
meas tran t_enf when v(hold_n)=0.3 fall=1 td=299u
meas tran t_enr when v(hold_n)=0.5 rise=1 td=320u
let timer_en_us = (t_enr - 320.05e-6)*1e6
let en_fall_delay_us = (t_enf - 300.05e-6)*1e6
print timer_en_us en_fall_delay_us
meas tran dip_hold_min_v min v(hold_n) from=640u to=720u
print dip_hold_min_v
meas tran t_rf when v(hold_n)=0.25 fall=1 td=740u
meas tran t_rr when v(hold_n)=0.5 rise=1 td=757u
let restart_fall_us = (t_rf - 750e-6)*1e6
let restart_us = (t_rr - 757e-6)*1e6
let restart_low_us = (t_rr - t_rf)*1e6
print restart_fall_us restart_us restart_low_us
meas tran cap_at_1us_mv find v(x3.t) at=752u
meas tran cap_at_5us_mv find v(x3.t) at=756u
let cap_1us_mv = cap_at_1us_mv*1000
let cap_5us_mv = cap_at_5us_mv*1000
print cap_1us_mv cap_5us_mv
meas tran ih avg i(vih) from=250u to=295u
let idd_holder_na = ih*1e9
print idd_holder_na
meas tran ihen avg i(vih) from=310u to=319u
let idd_holder_en_low_na = ihen*1e9
print idd_holder_en_low_na
.endc
.end
