supervisor, part 4 of 4: EN toggled at 0.9 V and at 1.2 V at the trimmed code
* figures:
@HEADER@
.include @NETLIST@
.include @ROOT@/top/assurebor.spice
@TRIM@
.options method=gear reltol=1e-4

* SUPPLY, through 10 ohm
* 0 to 1.2 V in 1 us, held 500 us, down to 0.9 V in 100 us, EN low from 750 to 800 us, back to
* 1.2 V from 900 to 1000 us, held; EN low from 1500 to 1600 us; held to 2100 us.
Vsup sup 0 pwl(0 0 1u 1.2 500u 1.2 600u 0.9 900u 0.9 1000u 1.2 2100u 1.2)
Rsup sup vdd 10
Ven en_low 0 pwl(0 0 750u 0 750.1u 1 800u 1 800.1u 0 1500u 0 1500.1u 1 1600u 1 1600.1u 0 2100u 0)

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
Xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 reset_n assurebor
Xload load reset_n vdd 0 sg13g2_buf_4
Cwire reset_n 0 0.5p

* The SG13G2 models stop with a too small time step on larger steps (design notes).
.tran 0.1u 2100u
.save v(vdd) v(reset_n) v(en) v(xdut.hold_n)
.control
run
set wr_singlescale
set wr_vecnames
wrdata enable.txt v(vdd) v(reset_n) v(en) v(xdut.hold_n)
.endc
.end
