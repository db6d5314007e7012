* A 1e12 ohm shunt on every node (1 pA at 1 V) lets the operating point converge at ss, -40 C.
.options method=gear reltol=1e-4 rshunt=1e12
* HOLD_N high with the timer node charged and the main output stage released are the state after
* power-up (benches/threshold_circuit.inc); the node set also picks that state where a sweep point
* falls back to an operating point from scratch, as at the retention flip inside the main band.
.nodeset v(xdut.hold_n)=1.32 v(xdut.xhold.t)=1.32
.nodeset v(xdut.xout.vc)=1.32 v(xdut.xout.sb)=0 v(xdut.hys)=0 v(reset_n)=1.32

* SUPPLY AND RETENTION RAIL
* One swept variable x (steps of 10 m). VDD = V0 + DIR * (min(xv, K1) + 0.05 * (min(xv, K2) -
* min(xv, K1)) + R2 * max(xv - K2, 0)), xv = x capped at KW: the knees of
* benches/threshold_circuit.inc, so the main channel's sweeps run here unchanged (KW = 100, VRET
* parked at R0). A retention sweep walks VDD from 1.32 V to its level over KW, then VRET from R0
* in direction RDIR with knees RK1, RK2 and RR2. With FULL = 0 and KA > 0, VDD first rises from
* 0 V over KA in DC continuation, where a first point solved at 1.32 V fails (design notes).
* Every level comes from an independent source and nothing divides by one, so that source
* stepping scales them all together.
Vx x 0 0
Vv0 v0 0 1.32
Vdir dir 0 -1
Vk1 k1 0 1
Vk2 k2 0 1
Vr2 r2 0 0.05
Vkw kw 0 100
Vfull full 0 1
Vka ka 0 0
Vga ga 0 {1 / 0.33}
Vr0 r0 0 0.95
Vrdir rdir 0 0
Vrk1 rk1 0 1
Vrk2 rk2 0 1
Vrr2 rr2 0 0.05
Bxv xv 0 V = min(max(V(x) - V(ka), 0), V(kw))
Bsup vdd 0 V = min(V(x) * V(ga) + V(full), 1) * (V(v0) + V(dir) * (min(V(xv), V(k1))
+ + 0.05 * (min(V(xv), V(k2)) - min(V(xv), V(k1))) + V(r2) * max(V(xv) - V(k2), 0)))
Bxr xr 0 V = max(V(x) - V(ka) - V(kw), 0)
Bret vret 0 V = V(r0) + V(rdir) * (min(V(xr), V(rk1)) + 0.05 * (min(V(xr), V(rk2))
+ - min(V(xr), V(rk1))) + V(rr2) * max(V(xr) - V(rk2), 0))

* MAIN LATCH HOLD
* At the lowest supply of a retention threshold the main channel sits in its hysteresis band, and
* a sweep point that ngspice solves again from nothing at the retention flip can land in its
* reset state (design notes). There the script ties the main output's HYS to 0 V, its released
* level, through 1 ohm from the start of the VRET leg (x over XON, HON = 1); the tie's current
* must stay under 1 uA (the off pull-ups leak tens of nA into HYS at ff, 125 C; a flipping latch
* would need tens of uA), so the released state is a solution of the free circuit and the tie only
* keeps the fallback from the other one.
Vhon hon 0 0
Vxon xon 0 100
Bhc hc 0 V = V(hon) * min(max((V(x) - V(xon)) * 100, 0), 1)
Shold xdut.hys hz hc 0 swhold
.model swhold sw vt=0.5 vh=0 ron=1 roff=1e12
Vhold hz 0 0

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
+ ret_n assurebor
Xload load reset_n vdd 0 sg13g2_buf_4
Xloadr loadr ret_n vdd 0 sg13g2_buf_4
