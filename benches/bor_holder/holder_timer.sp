bor_holder: start-up timer, EN restart, dip, discharge at 0.55 V, supply current
* The holder is fed from the real bias (IB_HOLD) and the real reference load on IB_REF.
* Supply through 10 ohm, EN through 1 kohm with 100 ns edges.
* 1.1 us   VDD reaches {vdd} after a 1 us ramp from 0           -> timer_us
* 200 us   EN falls; 220 us EN rises                             -> timer_en_us
* 400 us   dip {vdd} -> 0.9 V, 100 ns edges, 20 us                -> dip_hold_ratio
* 500 us   fall to 0.55 V in 1 us, held 29 us                     -> discharge_us
* 530 us   1 us up to 1.00 V, which holds                          -> restart_us
* Each event comes at least 100 us after the last, longer than the slowest timer (84 us).
.param tdip=400u tfall=500u
Vsup sup 0 PWL(0 0 0.1u 0 1.1u {vdd} {tdip} {vdd} {tdip+0.1u} 0.9 {tdip+20.1u} 0.9 {tdip+20.2u} {vdd}
+ {tfall} {vdd} {tfall+1u} 0.55 {tfall+30u} 0.55 {tfall+31u} 1.0 750u 1.0)
Rsup sup vdd 10
Ven ens 0 PWL(0 {vdd} 200u {vdd} 200.1u 0 220u 0 220.1u {vdd} 750u {vdd})
Ren ens en 1k
X1 vdd 0 en 0 ibr ibc ibh 0 bor_bias
X2 vdd 0 ibr vref bor_reference
XMC ibc ibc 0 0 sg13_lv_nmos w=2u l=2u
Vih vdd vddh 0
X3 vddh 0 en ibh hold_n bor_holder
Cl hold_n 0 10f
.options method=gear reltol=1e-4

.control
save v(vdd) v(en) v(hold_n) v(x3.t) i(vih)
tran 14n 750u

* TIMER
meas tran t_up when v(hold_n)=0.5 rise=1 td=1.1u
let timer_us = (t_up - 1.1e-6)*1e6
meas tran t_enr when v(hold_n)=0.5 rise=1 td=220u
let timer_en_us = (t_enr - 220.05e-6)*1e6
print timer_us timer_en_us

* DIP
let hold_ratio = v(hold_n)/max(v(vdd), 0.1)
meas tran dip_hold_ratio min hold_ratio from=390u to=470u
print dip_hold_ratio

* DISCHARGE AT 0.55 V
meas tran t_charged find v(x3.t) at=499u
let t_empty = 0.1*t_charged
meas tran t_dis when v(x3.t)=t_empty fall=1 td=500u
let discharge_us = (t_dis - 501e-6)*1e6
if discharge_us < 0
  let discharge_us = 0
end
print discharge_us

* RESTART AT 1.00 V
meas tran t_rr when v(hold_n)=0.5 rise=1 td=531u
let restart_us = (t_rr - 531e-6)*1e6
print restart_us

* SUPPLY CURRENT
meas tran ih avg i(vih) from=150u to=195u
let idd_holder_na = ih*1e9
meas tran ihen avg i(vih) from=210u to=219u
let idd_holder_en_low_na = ihen*1e9
print idd_holder_na idd_holder_en_low_na
.endc
.end
