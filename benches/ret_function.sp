ret_function: retention channel at the corner's codes, one run from power-up
* figures:
@HEADER@
.include @NETLIST@
.include @ROOT@/top/assurebor.spice
@TRIM@
@EVENTS@
.options method=gear reltol=1e-4

* STIMULUS
* VDD and VRET through 10 ohm each; VRET is at its first level before VDD rises. fall_v, ret_fall_v
* and ret_rise_v are the corner's DC edges at its codes (benches/ret_events.sp).
*   0      VDD 0 to the rail in 1 us, RET_EN low, VRET 10 mV under ret_fall_v
*   110    RET_EN high 20 us: RET_N stays low (R35)
*   131    VRET to 0.70 V; 140 RET_EN high 15 us: RET_N stays low (R35)
*   156    VRET to its rail; 165 RET_EN high: RET_N released, the time printed
*   185    VRET to 0 V in 1 us, 10 us there, back in 1 us
*   215    VRET dips to 0.70 V with 100 ns edges for 15 us (the detection delay)
*   246    VRET at its 1 ms slope (vret per ms) from 15 mV over ret_fall_v to 15 mV under it, then
*          from 15 mV under ret_rise_v to 15 mV over it (at most the rail)
*   330    RET_EN low 10 us, VRET at its rail
*   360    VDD dips to 0.9 V with 100 ns edges for 20 us (RET_N follows RESET_N)
*   420    VDD to 5 mV over fall_v in 20 us, held (R34)
*   450    VRET toggles ten times to 0.70 V, 5 us each way, 100 ns edges
*   560    RET_EN low, 575 high again, VRET at its rail
.param slope={vret / 1m} vlow={ret_fall_v - 0.010} park={fall_v + 0.005}
.param tsd=246u tsb={tsd + 0.030 / slope} tsu={tsb + 1u}
.param rtop={min(ret_rise_v + 0.015, vret)} tst={tsu + (rtop - ret_rise_v + 0.015) / slope}
Vsup sup 0 pwl(0 0 1u {vdd} 360u {vdd} 360.1u 0.9 380.1u 0.9 380.2u {vdd} 420u {vdd} 440u {park}
+ 590u {park})
Rsup sup vdd 10
Vretsrc rsrc 0 pwl(0 {vlow} 131u {vlow} 132u 0.70 156u 0.70 157u {vret} 185u {vret} 186u 0 196u 0
+ 197u {vret} 215u {vret} 215.1u 0.70 230.1u 0.70 230.2u {vret} {tsd - 1u} {vret}
+ {tsd} {ret_fall_v + 0.015} {tsb} {ret_fall_v - 0.015} {tsu} {ret_rise_v - 0.015} {tst} {rtop}
+ {tst + 1u} {vret}
+ 450u {vret} 450.1u 0.70 455u 0.70 455.1u {vret} 460u {vret} 460.1u 0.70 465u 0.70 465.1u {vret} 470u {vret} 470.1u 0.70 475u 0.70 475.1u {vret}
+ 480u {vret} 480.1u 0.70 485u 0.70 485.1u {vret} 490u {vret} 490.1u 0.70 495u 0.70 495.1u {vret} 500u {vret} 500.1u 0.70 505u 0.70 505.1u {vret}
+ 510u {vret} 510.1u 0.70 515u 0.70 515.1u {vret} 520u {vret} 520.1u 0.70 525u 0.70 525.1u {vret} 530u {vret} 530.1u 0.70 535u 0.70 535.1u {vret}
+ 540u {vret} 540.1u 0.70 545u 0.70 545.1u {vret}
+ 590u {vret})
Rret rsrc vret 10
Vren ren_on 0 pwl(0 0 110u 0 110.1u 1 130u 1 130.1u 0 140u 0 140.1u 1 155u 1 155.1u 0 165u 0 165.1u 1
+ 330u 1 330.1u 0 340u 0 340.1u 1 560u 1 560.1u 0 575u 0 575.1u 1 590u 1)
Bren ren_src 0 V = V(vdd) * V(ren_on)

.include @ROOT@/benches/ret_function_pins.inc

* FINE WINDOWS
* Breakpoints every 50 ns (fine) keep the step near 12 ns after each edge, while the start-up timer
* can end (20 to 100 us), around the slow ramps' edges and through the toggles; they drive only
* their own 1 ohm load.
.param fine=50n
Ib1 0 bk pulse(0 1 0u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib2 0 bk pulse(0 1 20u {fine} {fine} {fine} {4 * fine} {80u / (4 * fine)})
Ib3 0 bk pulse(0 1 110u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib4 0 bk pulse(0 1 130u {fine} {fine} {fine} {4 * fine} {10u / (4 * fine)})
Ib5 0 bk pulse(0 1 140u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib6 0 bk pulse(0 1 155u {fine} {fine} {fine} {4 * fine} {10u / (4 * fine)})
Ib7 0 bk pulse(0 1 165u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib8 0 bk pulse(0 1 185u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib9 0 bk pulse(0 1 196u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib10 0 bk pulse(0 1 215u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib11 0 bk pulse(0 1 230u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib12 0 bk pulse(0 1 {tsd + 10u} {fine} {fine} {fine} {4 * fine} {16u / (4 * fine)})
Ib13 0 bk pulse(0 1 {tsu + 10u} {fine} {fine} {fine} {4 * fine} {16u / (4 * fine)})
Ib14 0 bk pulse(0 1 330u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib15 0 bk pulse(0 1 340u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib16 0 bk pulse(0 1 360u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib17 0 bk pulse(0 1 380u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib18 0 bk pulse(0 1 440u {fine} {fine} {fine} {4 * fine} {118u / (4 * fine)})
Ib19 0 bk pulse(0 1 575u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Rbk bk 0 1

* The SG13G2 models stop with a too small time step on larger steps (design notes).
.tran 0.2u 590u
.save v(vdd) v(reset_n) v(en) v(vret) v(ret_n) v(ret_en) v(xdut.vref)
.control
run
set wr_singlescale
set wr_vecnames
wrdata ret_function.txt v(vdd) v(reset_n) v(en) v(vret) v(ret_n) v(ret_en) v(xdut.vref)
.endc
.end
