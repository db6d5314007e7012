* A 1e12 ohm shunt on every node (1 pA at 1 V) lets the operating point converge at ss, -40 C,
* where several nodes carry only pA; it moves a threshold by about 0.04 mV.
.options method=gear reltol=1e-4 rshunt=1e12
* The holder's timer is open in DC, so an operating point found from scratch can hold HOLD_N
* low at 1.32 V (Monte Carlo samples stopped so). HOLD_N high with the timer node t charged is
* the state after power-up; the node set only starts Newton there, and the released check below
* still judges. The output stage's latch (deglitch node vc, Schmitt node sb, HYS) is bistable in
* the hysteresis band and gets the released state too: without it the first point at 1.32 V failed
* or landed in reset at some codes once the disabled second comparator was in the top (design notes).
.nodeset v(xdut.hold_n)=1.32 v(xdut.xhold.t)=1.32
.nodeset v(xdut.xout.vc)=1.32 v(xdut.xout.sb)=0 v(xdut.hys)=0 v(reset_n)=1.32

* SUPPLY AND PINS
* EN and each TRIM pin are tied to VDD or VSS through 1 kohm; an open side is 1 Tohm.
Vx x 0 0
Vv0 v0 0 1.32
Vdir dir 0 -1
Vk1 k1 0 1
Vk2 k2 0 1
Vr2 r2 0 0.05
Bsup vdd 0 V = V(v0) + V(dir) * (min(V(x), V(k1)) + 0.05 * (min(V(x), V(k2)) - min(V(x), V(k1)))
+ + V(r2) * max(V(x) - V(k2), 0))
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
Xload load reset_n vdd 0 sg13g2_buf_4
