ret_crosstalk: the second comparator's kickback on the shared VREF, VDD parked over the main edge
* figures:
@HEADER@
.include @NETLIST@
.include @ROOT@/top/assurebor_ret.spice
@TRIM@
@EVENTS@
.options method=gear reltol=1e-4

* SUPPLY AND RETENTION RAIL
* VDD rises to 1.32 V in 1 us and RESET_N is released by 110 us (slowest timer 84 us); from 110 us
* VDD falls in 20 us to 5 mV above the main falling threshold (fall_v, the DC edge at this code and
* corner) and stays there. From 140 us VRET toggles ten times between its level and 0.70 V, 5 us
* each way, with 100 ns edges. An operating point solved at 1.32 V failed at slow.
Vsup sup 0 pwl(0 0 1u 1.32 110u 1.32 130u {fall_v + 0.005} 245u {fall_v + 0.005})
Rsup sup vdd 10
Vretsrc rsrc 0 pulse({vret} 0.70 140u 100n 100n 4.9u 10u 10)
Rret rsrc vret 10

* PINS
* EN, RET_EN and each code pin are tied to VDD or VSS through 1 kohm; an open side is 1 Tohm.
Ren vdd en 1k
Rreten vdd ret_en 1k
Rt4h vdd trim4 {trim4 > 0 ? 1k : 1T}
Rt4l trim4 0 {trim4 > 0 ? 1T : 1k}
Rt3h vdd trim3 {trim3 > 0 ? 1k : 1T}
Rt3l trim3 0 {trim3 > 0 ? 1T : 1k}
Rt2h vdd trim2 {trim2 > 0 ? 1k : 1T}
Rt2l trim2 0 {trim2 > 0 ? 1T : 1k}
Rt1h vdd trim1 {trim1 > 0 ? 1k : 1T}
Rt1l trim1 0 {trim1 > 0 ? 1T : 1k}
Rt0h vdd trim0 {trim0 > 0 ? 1k : 1T}
Rt0l trim0 0 {trim0 > 0 ? 1T : 1k}
Rr4h vdd rtrim4 {rtrim4 > 0 ? 1k : 1T}
Rr4l rtrim4 0 {rtrim4 > 0 ? 1T : 1k}
Rr3h vdd rtrim3 {rtrim3 > 0 ? 1k : 1T}
Rr3l rtrim3 0 {rtrim3 > 0 ? 1T : 1k}
Rr2h vdd rtrim2 {rtrim2 > 0 ? 1k : 1T}
Rr2l rtrim2 0 {rtrim2 > 0 ? 1T : 1k}
Rr1h vdd rtrim1 {rtrim1 > 0 ? 1k : 1T}
Rr1l rtrim1 0 {rtrim1 > 0 ? 1T : 1k}
Rr0h vdd rtrim0 {rtrim0 > 0 ? 1k : 1T}
Rr0l rtrim0 0 {rtrim0 > 0 ? 1T : 1k}
Xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 reset_n vret ret_en rtrim4 rtrim3 rtrim2 rtrim1 rtrim0
+ ret_n assurebor_ret
Xload load reset_n vdd 0 sg13g2_buf_4
Xloadr loadr ret_n vdd 0 sg13g2_buf_4

* FINE WINDOW
* Breakpoints every 50 ns (fine) after the supply's rise, while the timer can end (20 to 100 us)
* and through the toggles; they drive only their own 1 ohm load.
.param fine=50n
Ib1 0 bk pulse(0 1 0 {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib2 0 bk pulse(0 1 20u {fine} {fine} {fine} {4 * fine} {80u / (4 * fine)})
Ib3 0 bk pulse(0 1 139u {fine} {fine} {fine} {4 * fine} {106u / (4 * fine)})
Rbk bk 0 1

.tran 0.2u 245u
.save v(vdd) v(reset_n) v(vret) v(ret_n) v(xdut.vref)
.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(reset_n) v(vret) v(ret_n) v(xdut.vref)
.endc
.end
