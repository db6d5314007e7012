model output: bor_output delays split into deglitch and driver, and EN to RESET_N
* figures: deglitch_fall_us deglitch_rise_us driver_fall_ns driver_rise_ns en_assert_ns
* OUT, HOLD_N and EN through 1 kohm with 100 ns edges; RESET_N loaded by a buf_4 and 0.5 pF.
* deglitch: OUT to the Schmitt's restored output (good); driver: good to RESET_N.
.options method=gear reltol=1e-4
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Vout out_src 0 pwl(0 0 10u 0 10.1u {vdd} 30u {vdd} 30.1u 0 50u 0 50.1u {vdd})
Rout out_src out 1k
Vhold hold_src 0 pwl(0 0 5u 0 5.1u {vdd})
Rhold hold_src hold_n 1k
Ven en_src 0 pwl(0 {vdd} 70u {vdd} 70.1u 0)
Ren en_src en 1k
X1 vdd 0 en out hold_n reset_n hys bor_output
X2 load reset_n vdd 0 sg13g2_buf_4
Cw reset_n 0 0.5p

.control
tran 10n 80u
let half = v(vsup)[0] / 2
meas tran deglitch_rise trig v(out) val=half rise=1 targ v(x1.good) val=half rise=1
meas tran driver_rise trig v(x1.good) val=half rise=1 targ v(reset_n) val=half rise=1
meas tran deglitch_fall trig v(out) val=half fall=1 targ v(x1.good) val=half fall=1
meas tran driver_fall trig v(x1.good) val=half fall=1 targ v(reset_n) val=half fall=1
meas tran en_assert trig v(en) val=half fall=1 targ v(reset_n) val=half fall=2
let deglitch_fall_us = deglitch_fall * 1e6
let deglitch_rise_us = deglitch_rise * 1e6
let driver_fall_ns = driver_fall * 1e9
let driver_rise_ns = driver_rise * 1e9
let en_assert_ns = en_assert * 1e9
print deglitch_fall_us deglitch_rise_us driver_fall_ns driver_rise_ns en_assert_ns
.endc
.end
