supervisor: whole supervisor at the trimmed code, ramps, the 0.9 V dip and EN toggles
* figures:
@HEADER@
.include @NETLIST@
.include @ROOT@/top/assurebor.spice
@TRIM@
.options method=gear reltol=1e-4

* SUPPLY
* 1 ms ramp up and down, 1 us ramp up and down, 1 us ramp up, the dip to 0.9 V with 100 ns edges,
* a slow fall to 0.9 V with EN toggled there, back to 1.2 V with EN toggled there.
Vsup sup 0 pwl(0 0 1000u 1.2 1600u 1.2 2600u 0 2700u 0 2701u 1.2 3200u 1.2 3201u 0 3300u 0
+ 3301u 1.2 3800u 1.2 3800.1u 0.9 3830u 0.9 3830.1u 1.2 4300u 1.2 4400u 0.9 4700u 0.9 4800u 1.2 5900u 1.2)
Rsup sup vdd 10

* PINS
* EN follows the rail except while it is pulsed low at 0.9 V and at 1.2 V.
Ven en_low 0 pwl(0 0 4450u 0 4450.1u 1 4500u 1 4500.1u 0 5300u 0 5300.1u 1 5400u 1 5400.1u 0)
Ben en_src 0 v=v(vdd) * (1 - v(en_low))
Ren en_src en 1k
* Each TRIM pin is tied to VDD or VSS through 1 kohm; the open side is 1 Tohm.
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
.tran 0.1u 5900u
.save v(vdd) v(reset_n) v(en) v(xdut.hold_n)
.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(reset_n) v(en) v(xdut.hold_n)
.endc
.end
