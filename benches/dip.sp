dip: detection delay of the whole supervisor at the trimmed code, 0.9 V dips with 100 ns edges
* figures:
@HEADER@
.include @NETLIST@
.include @ROOT@/top/assurebor.spice
@TRIM@
.options method=gear reltol=1e-4

* SUPPLY
* 1 us ramp to the corner's supply, released by 300 us; two dips to 0.9 V through 10 ohm with
* 100 ns edges, 20 us long, 200 us apart.
.param t1=300u t2=520u
Vsup sup 0 pwl(0 0 1u {vdd} {t1} {vdd} {t1+0.1u} 0.9 {t1+20.1u} 0.9 {t1+20.2u} {vdd}
+ {t2} {vdd} {t2+0.1u} 0.9 {t2+20.1u} 0.9 {t2+20.2u} {vdd} {t2+100u} {vdd})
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
Xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 reset_n assurebor
Xload load reset_n vdd 0 sg13g2_buf_4
Cwire reset_n 0 0.5p

* The SG13G2 models stop with a too small time step on larger steps (design notes).
.tran 0.1u 620u
.save v(vdd) v(reset_n) v(en)
.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(reset_n) v(en)
.endc
.end
