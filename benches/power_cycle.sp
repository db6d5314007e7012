power_cycle: whole supervisor at the corner's trimmed code, 1 us ramps, the dip and three starts at 1.00 V
* figures:
@HEADER@
.include @NETLIST@
.include @ROOT@/top/assurebor.spice
@TRIM@
.options method=gear reltol=1e-4

* SUPPLY
* 0 to the corner's supply in 1 us, released by 450 us; the 0.9 V dip with 100 ns edges; 1 us to 0;
* 1 us from 0 to 1.00 V that holds 250 us (RESET_N stays low); up to the supply; EN low at 1400 us,
* the supply to 1.00 V, EN rising at a steady 1.00 V at 1450 us, held 250 us (stays low); up to the
* supply; a 1 us fall to 0.5 V, 5 us there, 1 us to 1.00 V that holds 293 us (stays low); up to the
* supply and released; a 1 us fall to 0.5 V held 100 us, which drains the bias and VREF, then 1 us to
* 1.00 V that holds 347 us (stays low).
Vsup sup 0 pwl(0 0 1u {vdd} 450u {vdd} 450.1u 0.9 470.1u 0.9 470.2u {vdd} 700u {vdd} 701u 0 750u 0
+ 751u 1.0 1000u 1.0 1001u {vdd} 1410u {vdd} 1411u 1.0 1700u 1.0 1701u {vdd} 2100u {vdd} 2101u 0.5
+ 2106u 0.5 2107u 1.0 2400u 1.0 2401u {vdd} 2750u {vdd} 2751u 0.5 2851u 0.5 2852u 1.0 3200u 1.0)
Rsup sup vdd 10
Ven en_low 0 pwl(0 0 1400u 0 1400.1u 1 1450u 1 1450.1u 0)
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
Xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 reset_n assurebor
Xload load reset_n vdd 0 sg13g2_buf_4
Cwire reset_n 0 0.5p

* The SG13G2 models stop with a too small time step on larger steps (design notes).
.tran 0.1u 3200u
.save v(vdd) v(reset_n) v(en)
.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(reset_n) v(en)
.endc
.end
