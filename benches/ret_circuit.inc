* A 1e12 ohm shunt on every node (1 pA at 1 V) lets the operating point converge at ss, -40 C.
.options method=gear reltol=1e-4 rshunt=1e12
* HOLD_N high with the timer node charged is the state after power-up (benches/threshold_circuit.inc).
.nodeset v(xdut.hold_n)=1.32 v(xdut.xhold.t)=1.32

* SUPPLY AND RETENTION RAIL
* One swept variable x walks VDD from 1.32 V to VS (the header's vdd) over KB, then walks VRET from
* R0 in direction DIR: 10 mV steps to knee K1, 0.5 mV steps to knee K2, then steps of R2 * 10 mV
* (x in steps of 10 m), as the main threshold decks do on VDD. With FULL = 0 and KA > 0, VDD first
* rises from 0 V to 1.32 V over KA, the supervisor powering up in DC continuation: scripts/trim.py
* takes that path where the first point at 1.32 V, solved from nothing, fails (design notes).
* Every level comes from an independent source and nothing divides by one, so that source
* stepping scales them all together.
Vx x 0 0
Vtop top 0 1.32
Vvs vs 0 {vdd}
Vfull full 0 1
Vka ka 0 0
Vkb kb 0 0.12
Vga ga 0 {1 / 0.33}
Vgb gb 0 {1 / 0.12}
Vr0 r0 0 0.95
Vdir dir 0 -1
Vk1 k1 0 1
Vk2 k2 0 1
Vr2 r2 0 0.05
Bsup vdd 0 V = V(top) * min(V(x) * V(ga) + V(full), 1)
+ + (V(vs) - V(top)) * min(max(V(x) - V(ka), 0), V(kb)) * V(gb)
Bxr xr 0 V = max(V(x) - V(ka) - V(kb), 0)
Bret vret 0 V = V(r0) + V(dir) * (min(V(xr), V(k1)) + 0.05 * (min(V(xr), V(k2)) - min(V(xr), V(k1)))
+ + V(r2) * max(V(xr) - V(k2), 0))

* PINS
* EN, RET_EN and each code pin are tied to VDD or VSS through 1 kohm; an open side is 1 Tohm.
Ren vdd en 1k
Rreten vdd ret_en 1k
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
+ ret_n assurebor_ret
Xload load reset_n vdd 0 sg13g2_buf_4
Xloadr loadr ret_n vdd 0 sg13g2_buf_4
