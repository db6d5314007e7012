supervisor, part 1 of 4: 1 ms ramp from 0 to 1.2 V at the trimmed code
* figures:
@HEADER@
.include @NETLIST@
.include @ROOT@/top/assurebor.spice
@TRIM@
.options method=gear reltol=1e-4

* SUPPLY, through 10 ohm
* 0 to 1.2 V in 1 ms, held 120 us.
Vsup sup 0 pwl(0 0 1000u 1.2 1120u 1.2)
Rsup sup vdd 10
Ven en_low 0 pwl(0 0 1120u 0)

* PINS
* EN follows the rail through 1 kohm except while it is pulsed low; each TRIM pin is tied to VDD or
* VSS through 1 kohm, the open side 1 Tohm.
Ben en_src 0 v=v(vdd) * (1 - v(en_low))
Ren en_src en 1k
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
* Breakpoints every 50 ns (fine) keep the step near 12 ns where the holder or RESET_N can switch. They
* drive only their own 1 ohm load.
.param fine=50n
Ib1 0 bk pulse(0 1 640u {fine} {fine} {fine} {4 * fine} {120u / (4 * fine)})
Ib2 0 bk pulse(0 1 880u {fine} {fine} {fine} {4 * fine} {60u / (4 * fine)})
Rbk bk 0 1

* The SG13G2 models stop with a too small time step on larger steps (design notes).
.tran 0.2u 1120u
.save v(vdd) v(reset_n) v(en) v(xdut.hold_n)
.control
run
set wr_singlescale
set wr_vecnames
wrdata ramp_1ms_up.txt v(vdd) v(reset_n) v(en) v(xdut.hold_n)
.endc
.end
