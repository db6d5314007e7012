ret_function: retention channel at the corner's codes, VRET ramps, the VRET dip, RET_EN and a VDD dip
* figures:
@HEADER@
.include @NETLIST@
.include @ROOT@/top/assurebor.spice
@TRIM@
.options method=gear reltol=1e-4

* SUPPLY AND RETENTION RAIL
* VDD and VRET through 10 ohm each; VRET is at its level before VDD rises.
*   0      VDD 0 to the rail in 1 us; RESET_N, then RET_N, released
*   150    VRET to 0 V in 1 us, 20 us there, back in 1 us
*   200    VRET dips to 0.70 V with 100 ns edges for 20 us
*   250    RET_EN low for 20 us
*   300    VDD dips to 0.9 V with 100 ns edges for 20 us, VRET steady
*   360    VRET at its 1 ms slope (vret per ms) down through 0.83 to 0.75 V, to 0 V, and up
*          through 0.78 V to the lower of 0.87 V and its level; the bands hold both thresholds
.param slope={vret / 1m}
.param tdown=361u tbot={tdown + 0.08 / slope} tup={tbot + 12u}
.param top={min(vret, 0.87)} ttop={tup + (top - 0.78) / slope}
* the last release lies under 570 us at every corner's level (0.855 to 0.99 V)
.param tend=610u
Vsup sup 0 pwl(0 0 1u {vdd} 300u {vdd} 300.1u 0.9 320.1u 0.9 320.2u {vdd} {tend} {vdd})
Rsup sup vdd 10
Vretsrc rsrc 0 pwl(0 {vret} 150u {vret} 151u 0 171u 0 172u {vret} 200u {vret} 200.1u 0.70
+ 220.1u 0.70 220.2u {vret} 360u {vret} {tdown} 0.83 {tbot} 0.75 {tbot + 1u} 0 {tup - 1u} 0
+ {tup} 0.78 {ttop} {top} {ttop + 1u} {vret} {tend} {vret})
Rret rsrc vret 10
Vren ren_low 0 pwl(0 0 250u 0 250.1u 1 270.1u 1 270.2u 0)
Bren ren_src 0 V = V(vdd) * (1 - V(ren_low))
Rreten ren_src ret_en 1k

* PINS
* EN and each code pin are tied to VDD or VSS through 1 kohm; an open side is 1 Tohm.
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
+ ret_n assurebor
Xload load reset_n vdd 0 sg13g2_buf_4
Xloadr loadr ret_n vdd 0 sg13g2_buf_4
Cwire reset_n 0 0.5p
Cwirer ret_n 0 0.5p

* FINE WINDOWS
* Breakpoints every 50 ns (fine) keep the step near 12 ns for 8 us after each edge and while the
* start-up timer can end (20 to 100 us). They drive only their own 1 ohm load.
.param fine=50n
Ib1 0 bk pulse(0 1 0 {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib2 0 bk pulse(0 1 20u {fine} {fine} {fine} {4 * fine} {80u / (4 * fine)})
Ib3 0 bk pulse(0 1 150u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib4 0 bk pulse(0 1 171u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib5 0 bk pulse(0 1 200u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib6 0 bk pulse(0 1 220u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib7 0 bk pulse(0 1 250u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib8 0 bk pulse(0 1 270u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib9 0 bk pulse(0 1 300u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib10 0 bk pulse(0 1 320u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Rbk bk 0 1

* The SG13G2 models stop with a too small time step on larger steps (design notes).
.tran 0.2u 610u
.save v(vdd) v(reset_n) v(en) v(vret) v(ret_n) v(ret_en)
.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(reset_n) v(en) v(vret) v(ret_n) v(ret_en)
.endc
.end
