retention channel alone: RET_EN rising with VRET under its threshold and at the rail
* Blocks: bor_bias, bor_reference, bor_divider_ret (code 16), bor_comparator (second channel,
* IB_RET), bor_output (HOLD_N high). EN high from the start, VDD 0 to the rail in 1 us, VRET at
* its level from time zero, RET_EN low until 40 us, then up in 100 ns.
* Three runs: VRET 10 mV under the code-16 falling threshold at this corner (VREF / k16, offset
* left out), VRET at 0.70 V, VRET at the corner's rail.
* figures: vth16_v, vret_under_v, peak_under_ratio, peak_070_ratio (RET_N's peak after RET_EN
* rises, as a share of VDD; the line is 0.1), release_us (RET_EN at half VDD to RET_N at half VDD,
* VRET at the rail)

* SUPPLIES
Vsup sup 0 pwl(0 0 1u {vdd})
Rsup sup vdd 10
Vrets vret 0 {vret}
Vren renp 0 pwl(0 0 40u 0 40.1u 1)
Bren ren 0 V = V(vdd) * V(renp)

* CHANNEL
Xbias vdd 0 vdd ren ibref ibcomp ibhold ibret bor_bias
Xref vdd 0 ibref vref bor_reference
Xdiv vdd 0 vret ren vdd 0 0 0 0 hys vtap bor_divider_ret
Xcomp vdd 0 ren ibret vref vtap out bor_comparator
Xout vdd 0 ren out vdd ret_n hys bor_output
* main channel's bias outputs into diodes like its comparator's and holder's
XMC ibcomp ibcomp 0 0 sg13_lv_nmos w=5u l=4u ng=1 m=1
XMH ibhold ibhold 0 0 sg13_lv_nmos w=5u l=4u ng=1 m=1
* wiring as in the top cell, RET_N's load as in the function decks
Cw_vtap vtap 0 10f
Cw_out out 0 5f
Cw_hys hys 0 10f
Cw_ret ret_n 0 0.5p

* TAP RATIO OF CODE 16, HYS LOW: a second divider on its own 0.8 V source
Vretk vretk 0 0.8
Xdivk vdd 0 vretk vdd vdd 0 0 0 0 0 vtapk bor_divider_ret

* FINE WINDOW
* Breakpoints every 50 ns for 8 us after the RET_EN edge; they drive only their own 1 ohm load.
.param fine=50n
Ib1 0 bk pulse(0 1 40u {fine} {fine} {fine} {4 * fine} {8u / (4 * fine)})
Rbk bk 0 1

.options method=gear reltol=1e-4
.control
set noaskquit
save v(vdd) v(vret) v(ren) v(ret_n) v(vref) v(vtap) v(vtapk) v(vretk) v(out)

* THRESHOLD AT THIS CORNER: VREF and k16 before RET_EN rises
tran 0.2u 39u
let vref_v = v(vref)[length(v(vref)) - 1]
let k16 = v(vtapk)[length(v(vtapk)) - 1] / v(vretk)[length(v(vretk)) - 1]
let vth16_v = vref_v / k16
let vret_under_v = vth16_v - 0.010
let vret_rail = v(vret)[0]
set under_s = "$&vret_under_v"
set rail_s = "$&vret_rail"
print vref_v k16 vth16_v vret_under_v

* VRET 10 MV UNDER
alter @vrets[dc] = $under_s
tran 0.2u 70u
meas tran peak_under max v(ret_n) from=40u to=70u
meas tran vdd_under find v(vdd) at=40u
meas tran vtap_under max v(vtap) from=40u to=70u
let peak_under_ratio = peak_under / vdd_under
print peak_under_ratio vtap_under

* VRET AT 0.70 V
alter @vrets[dc] = 0.70
tran 0.2u 70u
meas tran peak_070 max v(ret_n) from=40u to=70u
meas tran vdd_070 find v(vdd) at=40u
let peak_070_ratio = peak_070 / vdd_070
print peak_070_ratio

* VRET AT THE RAIL
alter @vrets[dc] = $rail_s
tran 0.2u 70u
meas tran t_en when v(ren)=0.5*v(vdd) rise=1 from=39u
meas tran t_rel when v(ret_n)=0.5*v(vdd) rise=1 from=40u
let release_us = (t_rel - t_en) * 1e6

print release_us
.endc
.end
