keihold startup: supply ramp, an integrator wake from hold, and a cancellation from the opposite full scale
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

* FIRST CANCELLATION
* A second core on the same supply ramp, with the 10 mV source, powers up with C_H holding the opposite full
* scale and runs the sequencer's WAKE, LOOP and RELEASE from 30 us.
iref2 vdd ibias2 pwl(0 0 2u 10u)
vsrc2 srcp2 srcn2 dc 10m
rsrcp2 srcp2 inp2 500
rsrcn2 srcn2 inn2 500
cinp2 inp2 0 2p
cinn2 inn2 0 2p
coutp2 outp2 0 1p
coutn2 outn2 0 1p
rload2 outp2 outn2 20k
vinten2 int_en2 0 pwl(0 0 30u 0 30.1u {vdd} 82.9u {vdd} 83u 0)
vloop2 loop2 0 pwl(0 0 34u 0 34.1u {vdd} 81.9u {vdd} 82u 0)
xcancel inp2 inn2 outp2 outn2 outp2 outn2 intp2 intn2 intp2 intn2 ibias2 int_en2 int_rst loop2 cmp_en strobe hi2
+ lo2 hp2 hn2 vdd 0 keihold_core

* HOLD START
* C_H's plates at t = 0, before the supply rises: about -15 uA of correction, while the source needs +10 uA
.ic v(hp2)=-90m v(hn2)=90m v(xcancel.sump)=0 v(xcancel.sumn)=0

.control
tran 10n 86u 0 20n
let vcmo = (v(outp) + v(outn)) / 2
let vcm = v(xcore.vcm)
let supply = v(vdd)
let vd2 = v(outp2) - v(outn2)
let vhold2 = v(hp2) - v(hn2)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vcmo vcm intp intn int_en int_rst supply vd2 vhold2 loop2
.endc
.end
