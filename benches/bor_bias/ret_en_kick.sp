ret_en_kick: VREF against RET_EN edges, IB_RET into a comparator's bias diode
.options method=gear reltol=1e-4
VDD vdd 0 {vdd}

* BIAS, LEG AND LOADS
Vret ret 0 pwl(0 0 20u 0 20.1u {vdd} 60u {vdd} 60.1u 0)
X1 vdd 0 vdd ret ibr ibc ibh ibt bor_bias
X2 vdd 0 ibr vref bor_reference
XMC ibc ibc 0 0 sg13_lv_nmos w=5u l=4u
XMH ibh ibh 0 0 sg13_lv_nmos w=5u l=4u
XMT ibt ibt 0 0 sg13_lv_nmos w=5u l=4u

* the loop takes its running state from the operating point; 40 us after each edge
.tran 10n 100u
.control
run
meas tran base_rise avg v(vref) from=15u to=20u
meas tran base_fall avg v(vref) from=55u to=60u
meas tran ret_on avg v(ibt) from=55u to=60u
let dev_rise = abs(v(vref) - base_rise)
let dev_fall = abs(v(vref) - base_fall)
meas tran peak_rise max dev_rise from=20u to=60u
meas tran peak_fall max dev_fall from=60u to=100u
meas tran end_fall avg v(vref) from=95u to=100u
let vref_mv = base_rise * 1e3
let rise_mv = peak_rise * 1e3
let fall_mv = peak_fall * 1e3
let drift_mv = (end_fall - base_rise) * 1e3
let ibt_on_mv = ret_on * 1e3
print vref_mv ibt_on_mv drift_mv
* a loop that has not started leaves no figure
if vref_mv > 300
  let vref_kick_mv = max(rise_mv, fall_mv)
  print rise_mv fall_mv vref_kick_mv
else
  echo ret_en_kick: the bias loop is not running
end
.endc
.end
