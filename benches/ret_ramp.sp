ret_ramp: retention channel at the corner's codes, VRET ramps at 1 ms through both thresholds
* figures:
@HEADER@
.include @NETLIST@
.include @ROOT@/top/assurebor_ret.spice
@TRIM@
.options method=gear reltol=1e-4

* SUPPLY AND RETENTION RAIL
* VDD and VRET through 10 ohm each; VRET is at its level before VDD rises, and released by 150 us.
* From 150 us VRET falls at its 1 ms slope (vret per ms) from 0.83 to 0.75 V, goes to 0 V, and
* rises at the same slope from 0.78 V to the lower of 0.87 V and its level; the bands hold both
* thresholds, and outside them the rail moves in 1 us. The last release lies under 360 us at every
* corner's level (0.855 to 0.99 V).
.param slope={vret / 1m}
.param tdown=151u tbot={tdown + 0.08 / slope} tup={tbot + 12u}
.param top={min(vret, 0.87)} ttop={tup + (top - 0.78) / slope}
Vsup sup 0 pwl(0 0 1u {vdd} 400u {vdd})
Rsup sup vdd 10
Vretsrc rsrc 0 pwl(0 {vret} 150u {vret} {tdown} 0.83 {tbot} 0.75 {tbot + 1u} 0 {tup - 1u} 0
+ {tup} 0.78 {ttop} {top} {ttop + 1u} {vret} 400u {vret})
Rret rsrc vret 10
Bren ren_src 0 V = V(vdd)

.include @ROOT@/benches/ret_function_pins.inc

* FINE WINDOWS
* Breakpoints every 50 ns (fine) keep the step near 12 ns for 8 us after each edge and while the
* start-up timer can end (20 to 100 us). They drive only their own 1 ohm load.
.param fine=50n
Ib1 0 bk pulse(0 1 0 {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Ib2 0 bk pulse(0 1 20u {fine} {fine} {fine} {4 * fine} {80u / (4 * fine)})
Rbk bk 0 1

* The SG13G2 models stop with a too small time step on larger steps (design notes).
.tran 0.2u 400u
.save v(vdd) v(reset_n) v(en) v(vret) v(ret_n) v(ret_en)
.control
run
set wr_singlescale
set wr_vecnames
wrdata ret_ramp.txt v(vdd) v(reset_n) v(en) v(vret) v(ret_n) v(ret_en)
.endc
.end
