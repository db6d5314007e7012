iq_supply: supply current of the whole supervisor against VDD at the trimmed code
* Datasheet curve (scripts/curves.py): up to 1.32 V, then falling steps of 60 mV every 50 us
* from 300 us, down to 0.90 V; the script averages the last 30 us of each step.
@HEADER@
.include @NETLIST@
.include @ROOT@/top/assurebor.spice
@TRIM@
@EXTRA@
.options method=gear reltol=1e-4

* SUPPLY AND PINS
Vsup sup 0 pwl(0 0 1u 1.32 300u 1.32 300.1u 1.26 350u 1.26 350.1u 1.20 400u 1.20 400.1u 1.14
+ 450u 1.14 450.1u 1.08 500u 1.08 500.1u 1.02 550u 1.02 550.1u 0.96 600u 0.96 600.1u 0.90 700u 0.90)
Vi sup vdd 0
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
* RETENTION CHANNEL OFF
* RET_EN low, VRET at the corner's rail, RTRIM 16 (10000).
Vret vret 0 {vret}
Rreten ret_en 0 1k
Rr4 vdd rtrim4 1k
Rr3 rtrim3 0 1k
Rr2 rtrim2 0 1k
Rr1 rtrim1 0 1k
Rr0 rtrim0 0 1k
Xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 reset_n vret ret_en rtrim4 rtrim3 rtrim2 rtrim1 rtrim0
+ ret_n assurebor
Cl reset_n 0 0.5p

.tran 0.1u 700u
.save v(vdd) v(reset_n) i(vi)
.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(reset_n) i(vi)
.endc
.end
