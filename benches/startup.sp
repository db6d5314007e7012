startup: beta multiplier from the zero-current state, from EN and from a supply ramp
.options method=gear reltol=1e-4

* EN rising at a steady supply
Vsa sa 0 {vdd}
Rsa sa vdda 10
Ven en_src 0 pwl(0 0 20u 0 20.1u {vdd})
Ren en_src en 1k
X1 vdda 0 en ibr1 ibc1 ibh1 bor_bias
Vm1 ibr1 ib1 0
X1r vdda 0 ib1 vref1 bor_reference
X1c vdda 0 ibc1 c1 bor_reference
X1h vdda 0 ibh1 h1 bor_reference

* forced start: the operating current that the other two must reach
X2 vdda 0 vdda ibr2 ibc2 ibh2 bor_bias
Vm2 ibr2 ib2 0
X2r vdda 0 ib2 vref2 bor_reference
X2c vdda 0 ibc2 c2 bor_reference
X2h vdda 0 ibh2 h2 bor_reference
.ic v(x2.vp)={vdd-0.5}

* supply ramp from 0 V in 1 us, EN tied to the rail
Vsb sb 0 pwl(0 0 20u 0 21u {vdd})
Rsb sb vddb 10
Renb vddb enb 1k
X3 vddb 0 enb ibr3 ibc3 ibh3 bor_bias
Vm3 ibr3 ib3 0
X3r vddb 0 ib3 vref3 bor_reference
X3c vddb 0 ibc3 c3 bor_reference
X3h vddb 0 ibh3 h3 bor_reference

.tran 20n 100u
.control
run
meas tran iforced avg i(Vm2) from=90u to=100u
meas tran ien avg i(Vm1) from=90u to=100u
meas tran iramp avg i(Vm3) from=90u to=100u
let err_en = abs(i(Vm1) / iforced - 1)
let err_ramp = abs(i(Vm3) / iforced - 1)
meas tran t_en when err_en=0.02 cross=last
meas tran t_ramp when err_ramp=0.02 cross=last
let iforced_na = iforced * 1e9
let final_en_pct = (ien / iforced - 1) * 100
let final_ramp_pct = (iramp / iforced - 1) * 100
print iforced_na final_en_pct final_ramp_pct
* a start that never reaches the forced current prints no figure
if abs(final_en_pct) < 10 & abs(final_ramp_pct) < 10 & iforced_na > 10
  let settle_en_us = (t_en - 20.05u) * 1e6
  let settle_ramp_us = (t_ramp - 21u) * 1e6
  let settle_us = settle_en_us
  if settle_ramp_us > settle_en_us
    let settle_us = settle_ramp_us
  end
  print settle_en_us settle_ramp_us settle_us
else
  echo startup: the bias did not reach its forced operating current
end
.endc
.end
