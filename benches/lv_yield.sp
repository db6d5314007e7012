lv_yield: whole supervisor at the corner's trimmed code on a slow ramp up to 1.32 V and back down
* figures:
@HEADER@
.include @NETLIST@
.include @ROOT@/top/assurebor.spice
@TRIM@
.options method=gear reltol=1e-4

* SUPPLY
* 0 to 1.32 V at 1 mV/us, 300 us there, down to 0.5 V at 1 mV/us, through 10 ohm.
Vsup sup 0 pwl(0 0 1320u 1.32 1620u 1.32 2440u 0.5)
Rsup sup vdd 10
Ren vdd en 1k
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
Xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 reset_n assurebor
Xload load reset_n vdd 0 sg13g2_buf_4
Cwire reset_n 0 0.5p

* The SG13G2 models stop with a too small time step on larger steps (design notes).
.tran 0.1u 2440u
.save v(vdd) v(reset_n) v(en)
.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(reset_n) v(en)
.endc
.end
