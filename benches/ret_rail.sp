ret_rail: retention channel at the corner's codes, 1 us VRET ramps and the VRET dip
* figures:
@HEADER@
.include @NETLIST@
.include @ROOT@/top/assurebor_ret.spice
@TRIM@
.options method=gear reltol=1e-4

* SUPPLY AND RETENTION RAIL
* VDD and VRET through 10 ohm each; VRET is at its level before VDD rises.
*   0      VDD 0 to the rail in 1 us; RESET_N, then RET_N, released
*   150    VRET to 0 V in 1 us, 20 us there, back in 1 us
*   200    VRET dips to 0.70 V with 100 ns edges for 20 us (the detection delay)
Vsup sup 0 pwl(0 0 1u {vdd} 250u {vdd})
Rsup sup vdd 10
Vretsrc rsrc 0 pwl(0 {vret} 150u {vret} 151u 0 171u 0 172u {vret} 200u {vret} 200.1u 0.70
+ 220.1u 0.70 220.2u {vret} 250u {vret})
Rret rsrc vret 10
Bren ren_src 0 V = V(vdd)

.include @ROOT@/benches/ret_function_pins.inc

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
Rbk bk 0 1

* The SG13G2 models stop with a too small time step on larger steps (design notes).
.tran 0.2u 250u
.save v(vdd) v(reset_n) v(en) v(vret) v(ret_n) v(ret_en)
.control
run
set wr_singlescale
set wr_vecnames
wrdata ret_rail.txt v(vdd) v(reset_n) v(en) v(vret) v(ret_n) v(ret_en)
.endc
.end
