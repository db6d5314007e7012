dip: detection delay of the whole supervisor at the trimmed code, 0.9 V dips with 100 ns edges
* figures:
@HEADER@
.include @NETLIST@
.include @ROOT@/top/assurebor.spice
@TRIM@
.options method=gear reltol=1e-4

* SUPPLY
* 1 us ramp to the corner's supply, released by 150 us (slowest timer 84 us); two dips to 0.9 V
* through 10 ohm with 100 ns edges, 20 us long, 100 us apart.
.param t1=150u t2=250u
Vsup sup 0 pwl(0 0 1u {vdd} {t1} {vdd} {t1+0.1u} 0.9 {t1+20.1u} 0.9 {t1+20.2u} {vdd}
+ {t2} {vdd} {t2+0.1u} 0.9 {t2+20.1u} 0.9 {t2+20.2u} {vdd} {t2+40u} {vdd})
Rsup sup vdd 10

* PINS
* EN and each TRIM pin are tied to VDD or VSS through 1 kohm; an open side is 1 Tohm.
Ren vdd en 1k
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
* Breakpoints every 50 ns (fine) keep the step near 12 ns for 8 us after each supply or EN edge and
* while a timer can end (20 to 100 us after a start). They drive only their own 1 ohm load.
.param fine=50n
Ib1 0 bk pulse(0 1 0 {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib2 0 bk pulse(0 1 20u {fine} {fine} {fine} {4 * fine} {80u / (4 * fine)})
Ib3 0 bk pulse(0 1 {t1} {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib4 0 bk pulse(0 1 {t1+20u} {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib5 0 bk pulse(0 1 {t2} {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib6 0 bk pulse(0 1 {t2+20u} {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Rbk bk 0 1

* The SG13G2 models stop with a too small time step on larger steps (design notes).
.tran 0.2u 290u
.save v(vdd) v(reset_n) v(en)
.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(reset_n) v(en)
.endc
.end
