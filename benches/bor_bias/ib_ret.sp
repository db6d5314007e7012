ib_ret: IB_RET into the retention comparator's IB input, RET_EN high and low
.options method=gear reltol=1e-4
VDD vdd 0 {vdd}

* RET_EN HIGH
X1 vdd 0 vdd vdd ibr1 ibc1 ibh1 ibt1 bor_bias
Vref1 ibr1 ibr1m 0
XML1 ibr1m ibr1m 0 0 sg13_lv_nmos w=1.6u l=50u
XMC1 ibc1 ibc1 0 0 sg13_lv_nmos w=5u l=4u
XMH1 ibh1 ibh1 0 0 sg13_lv_nmos w=5u l=4u
Vret1 ibt1 ibt1m 0
XMT1 ibt1m ibt1m 0 0 sg13_lv_nmos w=5u l=4u

* RET_EN LOW
X2 vdd 0 vdd 0 ibr2 ibc2 ibh2 ibt2 bor_bias
Vref2 ibr2 ibr2m 0
XML2 ibr2m ibr2m 0 0 sg13_lv_nmos w=1.6u l=50u
XMC2 ibc2 ibc2 0 0 sg13_lv_nmos w=5u l=4u
XMH2 ibh2 ibh2 0 0 sg13_lv_nmos w=5u l=4u
Vret2 ibt2 ibt2m 0
XMT2 ibt2m ibt2m 0 0 sg13_lv_nmos w=5u l=4u

.control
op
let loop_on_na = i(Vref1) * 1e9
let loop_off_na = i(Vref2) * 1e9
print loop_on_na loop_off_na
* the off figure counts only with the loop running
if loop_off_na > 0.8 * loop_on_na & loop_on_na > 10
  let on_na = i(Vret1) * 1e9
  let off_na = i(Vret2) * 1e9
  print on_na off_na
else
  echo ib_ret: the bias loop is not running
end
.endc
.end
