dip_depth: one supply dip of the whole supervisor at the trimmed code, bottom set by depth
* Datasheet curve: detection delay against dip depth (scripts/curves.py). Same supply, source
* resistance and load as the dip bench; one dip at 300 us, 100 ns edges, 20 us at the bottom.
@HEADER@
.include @NETLIST@
.include @ROOT@/top/assurebor.spice
@TRIM@
@EXTRA@
.options method=gear reltol=1e-4

* SUPPLY AND PINS
.param t1=300u
Vsup sup 0 pwl(0 0 1u {vdd} {t1} {vdd} {t1+0.1u} {depth} {t1+20.1u} {depth} {t1+20.2u} {vdd}
+ {t1+40u} {vdd})
Rsup sup vdd 10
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

.tran 0.1u 340u
.save v(vdd) v(reset_n)
.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(reset_n)
.endc
.end
