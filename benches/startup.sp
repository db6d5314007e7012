startup: beta multiplier from the zero-current state: EN rising, supply ramp, EN pulses low
.options method=gear reltol=1e-4
* Every start ends at 25 us (EN edges at 25.05 us, their midpoint); the run ends 25 us later.

* forced start: the operating current that the others must reach
Vsa vdda 0 {vdd}
X2 vdda 0 vdda 0 ibr2 ibc2 ibh2 0 bor_bias
Vm2 ibr2 ib2 0
X2r vdda 0 ib2 vref2 bor_reference
X2c vdda 0 ibc2 c2 bor_reference
X2h vdda 0 ibh2 h2 bor_reference
.ic v(x2.vp)={vdd-0.5}

* EN rising at a steady supply
Ven en_src 0 pwl(0 0 25u 0 25.1u {vdd})
Ren en_src en 1k
X1 vdda 0 en 0 ibr1 ibc1 ibh1 0 bor_bias
Vm1 ibr1 ib1 0
X1r vdda 0 ib1 vref1 bor_reference
X1c vdda 0 ibc1 c1 bor_reference
X1h vdda 0 ibh1 h1 bor_reference

* supply ramp from 0 V in 1 us, EN tied to the rail
Vsb sb 0 pwl(0 0 24u 0 25u {vdd})
Rsb sb vddb 10
Renb vddb enb 1k
X3 vddb 0 enb 0 ibr3 ibc3 ibh3 0 bor_bias
Vm3 ibr3 ib3 0
X3r vddb 0 ib3 vref3 bor_reference
X3c vddb 0 ibc3 c3 bor_reference
X3h vddb 0 ibh3 h3 bor_reference

* EN PULSES LOW
* 1, 3 and 10 us at a steady supply, each from a loop forced and settled like X2
Vp1 enp1_src 0 pwl(0 {vdd} 24u {vdd} 24.1u 0 25u 0 25.1u {vdd})
Rp1 enp1_src enp1 1k
X4 vdda 0 enp1 0 ibr4 ibc4 ibh4 0 bor_bias
Vm4 ibr4 ib4 0
X4r vdda 0 ib4 vref4 bor_reference
X4c vdda 0 ibc4 c4 bor_reference
X4h vdda 0 ibh4 h4 bor_reference
.ic v(x4.vp)={vdd-0.5}

Vp3 enp3_src 0 pwl(0 {vdd} 22u {vdd} 22.1u 0 25u 0 25.1u {vdd})
Rp3 enp3_src enp3 1k
X5 vdda 0 enp3 0 ibr5 ibc5 ibh5 0 bor_bias
Vm5 ibr5 ib5 0
X5r vdda 0 ib5 vref5 bor_reference
X5c vdda 0 ibc5 c5 bor_reference
X5h vdda 0 ibh5 h5 bor_reference
.ic v(x5.vp)={vdd-0.5}

Vp10 enp10_src 0 pwl(0 {vdd} 15u {vdd} 15.1u 0 25u 0 25.1u {vdd})
Rp10 enp10_src enp10 1k
X6 vdda 0 enp10 0 ibr6 ibc6 ibh6 0 bor_bias
Vm6 ibr6 ib6 0
X6r vdda 0 ib6 vref6 bor_reference
X6c vdda 0 ibc6 c6 bor_reference
X6h vdda 0 ibh6 h6 bor_reference
.ic v(x6.vp)={vdd-0.5}

.tran 20n 50u
.control
run
meas tran iforced avg i(Vm2) from=45u to=50u
let iforced_na = iforced * 1e9
let err_en = abs(i(Vm1) / iforced - 1)
let err_ramp = abs(i(Vm3) / iforced - 1)
let err_p1 = abs(i(Vm4) / iforced - 1)
let err_p3 = abs(i(Vm5) / iforced - 1)
let err_p10 = abs(i(Vm6) / iforced - 1)
* last crossing of the 2 % band, and the band held at the end of the run
meas tran t_en when err_en=0.02 cross=last
meas tran t_ramp when err_ramp=0.02 cross=last
meas tran t_p1 when err_p1=0.02 cross=last
meas tran t_p3 when err_p3=0.02 cross=last
meas tran t_p10 when err_p10=0.02 cross=last
meas tran end_en find err_en at=50u
meas tran end_ramp find err_ramp at=50u
meas tran end_p1 find err_p1 at=50u
meas tran end_p3 find err_p3 at=50u
meas tran end_p10 find err_p10 at=50u
* each pulse starts from a settled loop
meas tran pre_p1 find err_p1 at=24u
meas tran pre_p3 find err_p3 at=22u
meas tran pre_p10 find err_p10 at=15u
* a start that never enters the band, or a pulse from an unsettled loop, prints no figure
let end_worst = end_en
if end_ramp > end_worst
  let end_worst = end_ramp
end
if end_p1 > end_worst
  let end_worst = end_p1
end
if end_p3 > end_worst
  let end_worst = end_p3
end
if end_p10 > end_worst
  let end_worst = end_p10
end
let pre_worst = pre_p1
if pre_p3 > pre_worst
  let pre_worst = pre_p3
end
if pre_p10 > pre_worst
  let pre_worst = pre_p10
end
print iforced_na end_worst pre_worst
if end_worst < 0.02 & pre_worst < 0.02 & iforced_na > 10
  let settle_en_us = (t_en - 25.05u) * 1e6
  let settle_ramp_us = (t_ramp - 25u) * 1e6
  let settle_p1_us = (t_p1 - 25.05u) * 1e6
  let settle_p3_us = (t_p3 - 25.05u) * 1e6
  let settle_p10_us = (t_p10 - 25.05u) * 1e6
  let settle_us = settle_en_us
  if settle_ramp_us > settle_us
    let settle_us = settle_ramp_us
  end
  if settle_p1_us > settle_us
    let settle_us = settle_p1_us
  end
  if settle_p3_us > settle_us
    let settle_us = settle_p3_us
  end
  if settle_p10_us > settle_us
    let settle_us = settle_p10_us
  end
  print settle_en_us settle_ramp_us settle_p1_us settle_p3_us settle_p10_us settle_us
else
  echo startup: a start did not reach the forced operating current
end
.endc
.end
