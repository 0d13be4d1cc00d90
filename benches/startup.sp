keihold startup: supply ramp, then an integrator wake from hold
.include $ROOT/cells/keihold_core.sp

* SUPPLY AND BIAS
* 2 us supply ramp; the bench current follows the supply
vdd vdd 0 pwl(0 0 2u {vdd})
iref vdd ibias pwl(0 0 2u 10u)

* SOURCE
rsrcp inp srcp 500
rsrcn inn srcp 500
csrc srcp 0 1f
cinp inp 0 2p
cinn inn 0 2p

* LOAD
coutp outp 0 1p
coutn outn 0 1p
rload outp outn 20k

* CONTROL
* hold until 30 us, then the WAKE state: integrator enabled and reset together, reset released after 4 us
vinten int_en 0 pwl(0 0 30u 0 30.1u {vdd})
vintrst int_rst 0 pwl(0 0 30u 0 30.1u {vdd} 34u {vdd} 34.1u 0)
vloop loop 0 0
vcmpen cmp_en 0 0
vstrobe strobe 0 0

xcore inp inn outp outn outp outn intp intn intp intn ibias int_en int_rst loop cmp_en strobe hi lo hp hn vdd 0
+ keihold_core

.control
tran 10n 40u 0 20n
let vcmo = (v(outp) + v(outn)) / 2
let vcm = v(xcore.vcm)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vcmo vcm intp intn int_en int_rst supply
.endc
.end
