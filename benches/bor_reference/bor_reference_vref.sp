bor_reference alone: VREF of the leg at an ideal 250 nA
* 250 nA is the bias cell's nominal branch current at tt, 27 C.
VSUP vdd 0 {vdd}
IIB vdd ib PWL(0 0 1u 250n)
XR vdd 0 ib vref bor_reference
CL vref 0 50f
.options method=gear reltol=1e-4
.control
save v(vref) v(ib)
tran 0.1u 50u
meas tran vref_v avg v(vref) from=40u to=50u
let vref_mv = vref_v*1000
print vref_mv
.endc
.end
