iq: supply current of the whole supervisor at 1.2 V with RESET_N released, and with EN low, code 16
* The locked figure idd_ua is taken with RET_EN low; RET_EN is high from 150 to 300 us, where VDD's and
* VRET's currents with the retention channel on are taken (its code 16).
* The current hardly depends on the code; 16 is the middle of the range.
.include $ROOT/top/assurebor.spice
.options method=gear reltol=1e-4
* SUPPLY AND PINS: 1 us ramp to {vdd}, EN high until 400 us and low after, TRIM = RTRIM = 10000
Vsup sup 0 pwl(0 0 1u {vdd} 500u {vdd})
Vi sup vdd 0
Ven en_low 0 pwl(0 0 400u 0 400.1u 1)
Ben en_src 0 v=v(vdd) * (1 - v(en_low))
Ren en_src en 1k
Rt4 vdd trim4 1k
Rt3 trim3 0 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k
Vret vret 0 {vret}
Vren ren_high 0 pwl(0 0 150u 0 150.1u 1 300u 1 300.1u 0)
Bren ren_src 0 v=v(vdd) * v(ren_high)
Rreten ren_src ret_en 1k
Rr4 vdd rtrim4 1k
Rr3 rtrim3 0 1k
Rr2 rtrim2 0 1k
Rr1 rtrim1 0 1k
Rr0 rtrim0 0 1k
Xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 reset_n vret ret_en rtrim4 rtrim3 rtrim2 rtrim1 rtrim0
+ ret_n assurebor
Cl reset_n 0 0.5p

* IB_RET BRANCH
* A copy of bor_bias on its own supply, with the same RET_EN, feeds IB_RET into the retention
* comparator's 5u/4u input diode, so that the branch's current shows both ways.
Vsupb supb 0 pwl(0 0 1u {vdd} 500u {vdd})
Brenb renb 0 v=v(supb) * v(ren_high)
Xbias2 supb 0 supb renb ibr2 ibc2 ibh2 ibt2 bor_bias
XMR2 ibr2 ibr2 0 0 sg13_lv_nmos w=1.6u l=50u
XMC2 ibc2 ibc2 0 0 sg13_lv_nmos w=5u l=4u
XMH2 ibh2 ibh2 0 0 sg13_lv_nmos w=5u l=4u
Vibret ibt2 ibt2m 0
XMT2 ibt2m ibt2m 0 0 sg13_lv_nmos w=5u l=4u
* The SG13G2 models stop with a too small time step on larger steps (design notes).
.tran 0.1u 500u
.save v(vdd) v(reset_n) v(ret_n) i(vi) i(vret) i(vibret)
.control
run
* RETENTION CHANNEL ON, RET_N released
meas tran idd_on avg i(vi) from=250u to=299u
meas tran iret_on avg i(vret) from=250u to=299u
meas tran retn find v(ret_n) at=299u
meas tran vmid find v(vdd) at=299u
if retn > 0.9 * vmid
  let idd_ret_ua = idd_on * 1e6
  let iret_ua = -iret_on * 1e6
  print idd_ret_ua iret_ua
  meas tran ibret_on avg i(vibret) from=250u to=299u
  let ib_ret_on_na = ibret_on * 1e9
  print ib_ret_on_na
else
  echo iq: RET_N is not released at 299 us
end
* RETENTION CHANNEL OFF
meas tran idd avg i(vi) from=350u to=399u
meas tran ibret_off avg i(vibret) from=350u to=399u
let ib_ret_off_na = ibret_off * 1e9
print ib_ret_off_na
meas tran rst find v(reset_n) at=399u
meas tran vend find v(vdd) at=399u
* the supply pin current, counted only with RESET_N released (above 90 % of the supply)
if rst > 0.9 * vend
  let idd_ua = idd * 1e6
  print idd_ua
else
  echo iq: RESET_N is not released at 400 us
end
* with EN low (review finding R9: no path through the ladder); the B source draws nothing from vdd
meas tran idd_off avg i(vi) from=450u to=500u
let idd_en_low_na = idd_off * 1e9
print idd_en_low_na
.endc
.end
