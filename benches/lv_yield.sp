lv_yield: whole supervisor at the corner's trimmed code on a slow ramp up to 1.32 V and back down
* figures:
@HEADER@
.include @NETLIST@
.include @ROOT@/top/assurebor.spice
@TRIM@
.options method=gear reltol=1e-4

* SUPPLY, through 10 ohm
* The 1 ms ramp's slope (1.2 mV/us, rate) wherever something switches: up from 0.55 V through the
* holder's timer to 90 mV over hold_v, 23 mV past the latest timer end seen; 25 mV under rise_v to
* 20 mV over it; down 20 mV either side of fall_v and of hold_v. The supply crosses the stretches
* between at 10 mV/us (fast), where RESET_N is held low or released and nothing switches. Below
* 0.55 V nothing is read, so the supply gets there in 20 us.
@EVENTS@
.param tup=20u rate=1.2e3 fast=10e3
.param tu1={tup + (hold_v + 0.09 - 0.55) / rate} tu2={tu1 + (rise_v - 0.025 - hold_v - 0.09) / fast}
.param tu3={tu2 + 0.045 / rate} tu4={tu3 + (1.32 - rise_v - 0.02) / fast}
* the top lasts to 410 us for hold_v up to 0.857 V, so the run's end is fixed
.param tdown={max(tu4 + 10u, 410u)}
.param td1={tdown + (1.32 - fall_v - 0.02) / fast} td2={td1 + 0.04 / rate}
.param td3={td2 + (fall_v - hold_v - 0.04) / fast} td4={td3 + 0.04 / rate}
.param tend={td4 + (hold_v - 0.02 - 0.58) / fast}
Vsup sup 0 pwl(0 0 {tup} 0.55 {tu1} {hold_v + 0.09} {tu2} {rise_v - 0.025} {tu3} {rise_v + 0.02}
+ {tu4} 1.32 {tdown} 1.32 {td1} {fall_v + 0.02} {td2} {fall_v - 0.02} {td3} {hold_v + 0.02}
+ {td4} {hold_v - 0.02} {tend} 0.58)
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
* RETENTION CHANNEL RUNNING
* RET_EN high, VRET at the corner's rail through 10 ohm, RTRIM 16 (10000).
Vret vret_src 0 {vret}
Rret vret_src vret 10
Rreten vdd ret_en 1k
Rr4 vdd rtrim4 1k
Rr3 rtrim3 0 1k
Rr2 rtrim2 0 1k
Rr1 rtrim1 0 1k
Rr0 rtrim0 0 1k
Xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 reset_n vret ret_en rtrim4 rtrim3 rtrim2 rtrim1 rtrim0
+ ret_n assurebor
Cwirer ret_n 0 0.5p
Xload load reset_n vdd 0 sg13g2_buf_4
Cwire reset_n 0 0.5p

* FINE WINDOWS
* Breakpoints every 50 ns (fine) hold the step near 12 ns where the holder and RESET_N switch. The
* levels come from this sample's own DC sweeps (benches/lv_events.sp, 5 mV steps): HOLD_N's DC
* point hold_v, where the holder's timer starts on the way up and HOLD_N falls on the way down;
* RESET_N's edges rise_v up and fall_v down. On 30 slow samples the transient's events lay -2 to
* +6 mV from rise_v, -7 to -2 mV from fall_v and -7 to -3 mV from hold_v on the way down, and the
* timer ended 52 to 67 mV above hold_v on this ramp. Each window adds 4 mV either side of its
* spread: rise_v -6 to +10 mV, fall_v +2 to -11 mV, hold_v down +1 to -11 mV, timer end +48 to
* +71 mV. The timer's start keeps -6 to +14 mV about hold_v, where runs stopped 2 to 6 mV above it.
* The pulses drive only their own 1 ohm load. Elsewhere the step is 0.2 us, 0.24 mV of the slow
* ramp and 2 mV of the fast one.
.param fine=50n
Ib0 0 bk pulse(0 1 {tup + (hold_v - 0.006 - 0.55) / rate} {fine} {fine} {fine} {4 * fine} {0.020 / rate / (4 * fine)})
Ib1 0 bk pulse(0 1 {tup + (hold_v + 0.048 - 0.55) / rate} {fine} {fine} {fine} {4 * fine} {0.023 / rate / (4 * fine)})
Ib2 0 bk pulse(0 1 {tu2 + 0.019 / rate} {fine} {fine} {fine} {4 * fine} {0.016 / rate / (4 * fine)})
Ib3 0 bk pulse(0 1 {td1 + 0.018 / rate} {fine} {fine} {fine} {4 * fine} {0.013 / rate / (4 * fine)})
Ib4 0 bk pulse(0 1 {td3 + 0.019 / rate} {fine} {fine} {fine} {4 * fine} {0.012 / rate / (4 * fine)})
Rbk bk 0 1

* The SG13G2 models stop with a too small time step on larger steps (design notes).
.tran 0.2u {tend}
.save v(vdd) v(reset_n) v(en)
.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(reset_n) v(en)
.endc
.end
