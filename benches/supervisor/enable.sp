supervisor, part 4 of 4: EN toggled at 0.9 V and at 1.2 V at the trimmed code
* figures:
@HEADER@
.include @NETLIST@
.include @ROOT@/top/assurebor.spice
@TRIM@
.options method=gear reltol=1e-4

* SUPPLY, through 10 ohm
* 0 to 1.2 V in 1 us, held 150 us, down to 0.9 V in 100 us, EN low from 280 to 300 us, back to
* 1.2 V from 350 to 450 us, held; EN low from 600 to 650 us; held to 800 us.
Vsup sup 0 pwl(0 0 1u 1.2 150u 1.2 250u 0.9 350u 0.9 450u 1.2 800u 1.2)
Rsup sup vdd 10
Ven en_low 0 pwl(0 0 280u 0 280.1u 1 300u 1 300.1u 0 600u 0 600.1u 1 650u 1 650.1u 0 800u 0)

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
* Breakpoints every 50 ns (fine) keep the step near 12 ns where the holder or RESET_N can switch,
* among them RESET_N's fall on the way to 0.9 V (1.08 to 1.02 V, 190 to 210 us), where the run
* stopped without a window (201.5 us, tt). They drive only their own 1 ohm load.
.param fine=50n
Ib1 0 bk pulse(0 1 0 {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib2 0 bk pulse(0 1 20u {fine} {fine} {fine} {4 * fine} {80u / (4 * fine)})
Ib3 0 bk pulse(0 1 190u {fine} {fine} {fine} {4 * fine} {20u / (4 * fine)})
Ib4 0 bk pulse(0 1 280u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib5 0 bk pulse(0 1 300u {fine} {fine} {fine} {4 * fine} {60u / (4 * fine)})
Ib6 0 bk pulse(0 1 400u {fine} {fine} {fine} {4 * fine} {30u / (4 * fine)})
Ib7 0 bk pulse(0 1 600u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib8 0 bk pulse(0 1 650u {fine} {fine} {fine} {4 * fine} {60u / (4 * fine)})
Rbk bk 0 1

* The SG13G2 models stop with a too small time step on larger steps (design notes).
.tran 0.2u 800u
.save v(vdd) v(reset_n) v(en) v(xdut.hold_n)
.control
run
set wr_singlescale
set wr_vecnames
wrdata enable.txt v(vdd) v(reset_n) v(en) v(xdut.hold_n)
.endc
.end
