ret_backpower: VRET at 0.99 V while VDD is unpowered
* VDD's source is 0 V behind 100 kohm, so any path from VRET into VDD's wells or rail shows as VDD
* rising; every pin referred to VDD follows it through 1 kohm.
.include $ROOT/top/assurebor.spice
.options method=gear reltol=1e-4

Vsup sup 0 0
Rsup sup vdd 100k
Vretsrc vret 0 pwl(0 0 10u 0.99 100u 0.99)
Ren vdd en 1k
Rreten vdd ret_en 1k
Rt4 vdd trim4 1k
Rt3 vdd trim3 1k
Rt2 vdd trim2 1k
Rt1 vdd trim1 1k
Rt0 vdd trim0 1k
Rr4 vdd rtrim4 1k
Rr3 vdd rtrim3 1k
Rr2 vdd rtrim2 1k
Rr1 vdd rtrim1 1k
Rr0 vdd rtrim0 1k
Xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 reset_n vret ret_en rtrim4 rtrim3 rtrim2 rtrim1 rtrim0
+ ret_n assurebor

.tran 0.5u 100u
.save v(vdd) i(vretsrc)
.control
run
meas tran iret avg i(vretsrc) from=80u to=100u
meas tran vdd_end avg v(vdd) from=80u to=100u
let iret_ua = -iret * 1e6
let vdd_mv = vdd_end * 1e3
print iret_ua vdd_mv
.endc
.end
