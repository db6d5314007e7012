bor_output: deglitch delay, EN and HOLD_N gating, RESET_N edges
.options method=gear reltol=1e-4
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Vout vout_src 0 pwl(0 0 10u 0 10.05u {vdd} 10.15u {vdd} 10.2u 0 20u 0 20.1u {vdd} 35u {vdd} 35.1u 0 45u 0 45.1u {vdd})
Rout vout_src out 1k
Vhold hold_src 0 pwl(0 0 5u 0 5.1u {vdd})
Rhold hold_src hold_n 1k
Ven en_src 0 pwl(0 {vdd} 60u {vdd} 60.1u 0 65u 0 65.1u {vdd})
Ren en_src en 1k
X1 vdd 0 en out hold_n reset_n hys bor_output
X2 load reset_n vdd 0 sg13g2_buf_4
Cw reset_n 0 0.5p
.tran 20n 75u
.control
run
let half = v(vsup)[0] / 2
meas tran release trig v(out) val=half rise=2 targ v(reset_n) val=half rise=1
meas tran assert trig v(out) val=half fall=2 targ v(reset_n) val=half fall=1
meas tran glitch_max_v max v(reset_n) from=5u to=20u
meas tran en_assert trig v(en) val=half fall=1 targ v(reset_n) val=half fall=2
meas tran en_release trig v(en) val=half rise=1 targ v(reset_n) val=half rise=3
meas tran idd avg i(Vsup) from=25u to=34u
let release_us = release * 1e6
let assert_us = assert * 1e6
let en_assert_ns = en_assert * 1e9
let en_release_us = en_release * 1e6
let idd_na = -idd * 1e9
print release_us assert_us glitch_max_v en_assert_ns en_release_us idd_na
.endc
.end
