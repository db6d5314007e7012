power_cycle: whole supervisor at the corner's trimmed code, 1 us ramps, the dip and three starts at 1.00 V
* figures:
@HEADER@
.include @NETLIST@
.include @ROOT@/top/assurebor.spice
@TRIM@
.options method=gear reltol=1e-4

* SUPPLY
* 1 us ramps through 10 ohm. Each hold at the supply lasts 150 us, longer than the slowest release
* (timer 84 us at slow) plus the judge's 120 us settle less its own start; each hold at 1.00 V lasts
* at least 170 us, twice the slowest timer.
*   0      0 to the supply, released
*   150    the 0.9 V dip, 100 ns edges, 20 us
*   320    1 us to 0, 20 us there, 1 us to 1.00 V (stays low), 521 up to the supply
*   680    EN low; 681 the supply to 1.00 V; 700 EN rises at a steady 1.00 V (stays low); 881 up
*   1030   1 us to 0.5 V, 5 us there, 1 us to 1.00 V (stays low); 1211 up
*   1360   1 us to 0.5 V held 100 us, which drains the bias and VREF; 1 us to 1.00 V (stays low)
Vsup sup 0 pwl(0 0 1u {vdd} 150u {vdd} 150.1u 0.9 170.1u 0.9 170.2u {vdd} 320u {vdd} 321u 0 340u 0
+ 341u 1.0 520u 1.0 521u {vdd} 681u {vdd} 682u 1.0 880u 1.0 881u {vdd} 1030u {vdd} 1031u 0.5
+ 1036u 0.5 1037u 1.0 1210u 1.0 1211u {vdd} 1360u {vdd} 1361u 0.5 1461u 0.5 1462u 1.0 1640u 1.0)
Rsup sup vdd 10
Ven en_low 0 pwl(0 0 680u 0 680.1u 1 700u 1 700.1u 0)
Ben en_src 0 v=v(vdd) * (1 - v(en_low))
Ren en_src en 1k

* PINS
* EN and each TRIM pin are tied to VDD or VSS through 1 kohm; an open side is 1 Tohm.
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
* RETENTION CHANNEL RUNNING
* RET_EN high, VRET at the corner's rail through 10 ohm, RTRIM 16 (10000).
Vret vret_src 0 {vret}
Rret vret_src vret 10
Rreten vdd ret_en 1k
Rr4 vdd rtrim4 1k
Rr3 rtrim3 0 1k
Rr2 rtrim2 0 1k
Rr1 rtrim1 0 1k
Rr0 rtrim0 0 1k
Xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 reset_n vret ret_en rtrim4 rtrim3 rtrim2 rtrim1 rtrim0
+ ret_n assurebor
Cwirer ret_n 0 0.5p
Xload load reset_n vdd 0 sg13g2_buf_4
Cwire reset_n 0 0.5p

* FINE WINDOWS
* Breakpoints every 12.5 ns (fine) keep the step near 3 ns for 8 us after each supply or EN edge and
* while a timer can end: 20 to 100 us after the first start, 20 to 60 us after a start at 1.00 V
* (its timer runs 27 to 49 us). They drive only their own 1 ohm load.
.param fine=12.5n
Ib1 0 bk pulse(0 1 0 {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib2 0 bk pulse(0 1 20u {fine} {fine} {fine} {4 * fine} {80u / (4 * fine)})
Ib3 0 bk pulse(0 1 150u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib4 0 bk pulse(0 1 170u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib5 0 bk pulse(0 1 320u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib6 0 bk pulse(0 1 340u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib7 0 bk pulse(0 1 521u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib8 0 bk pulse(0 1 680u {fine} {fine} {fine} {4 * fine} {30u / (4 * fine)})
Ib9 0 bk pulse(0 1 881u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib10 0 bk pulse(0 1 1030u {fine} {fine} {fine} {4 * fine} {15u / (4 * fine)})
Ib11 0 bk pulse(0 1 1211u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib12 0 bk pulse(0 1 1360u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib13 0 bk pulse(0 1 1461u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib14 0 bk pulse(0 1 361u {fine} {fine} {fine} {4 * fine} {40u / (4 * fine)})
Ib15 0 bk pulse(0 1 720u {fine} {fine} {fine} {4 * fine} {40u / (4 * fine)})
Ib16 0 bk pulse(0 1 1057u {fine} {fine} {fine} {4 * fine} {40u / (4 * fine)})
Ib17 0 bk pulse(0 1 1482u {fine} {fine} {fine} {4 * fine} {40u / (4 * fine)})
Rbk bk 0 1

* The SG13G2 models stop with a too small time step on larger steps (design notes). With the
* retention channel running, every corner stopped at a largest step of 0.2 us with 50 ns windows
* and at 0.7 and 0.5 of both (tt also at 0.35), and ran through at a quarter of both at the first
* try, so the deck starts there.
.tran 0.05u 1640u
.save v(vdd) v(reset_n) v(en)
.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(reset_n) v(en)
.endc
.end
