keihold flag: four test-mode runs with forced offsets of +5, -5, +25 and -25 mV
.include $ROOT/cells/keihold_core.sp
.include $ROOT/cells/keihold.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd ibias 10u

* SOURCE
vsrc srcp srcn dc 10m
rsrcp srcp inp 500
rsrcn srcn inn 500
cinp inp 0 2p
cinn inn 0 2p

* FORCED OFFSET
* OFFSET/10 kOhm from inp to inn, 1 us after each switch opening, removed after busy falls
iforce inp inn pwl(0 0 56.51u 0 56.52u 5e-07 62.51u 5e-07 62.52u 0 118.51u 0 118.52u -5e-07 124.51u -5e-07
+ 124.52u 0 180.51u 0 180.52u 2.5e-06 186.51u 2.5e-06 186.52u 0 242.51u 0 242.52u -2.5e-06 248.51u -2.5e-06
+ 248.52u 0)

* LOAD
coutp outp 0 1p
coutn outn 0 1p
rload outp outn 20k

* CONTROL
* Each start is the shortest legal pulse, two clock periods from just after a rising edge, and tm moves with it.
vclk clk 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
vrst rst_n 0 pwl(0 0 1u 0 1.001u {vdd})
vstart start 0 pwl(0 0 2.01u 0 2.011u {vdd} 3.01u {vdd} 3.011u 0 64.01u 0 64.011u {vdd} 65.01u {vdd} 65.011u 0
+ 126.01u 0 126.011u {vdd} 127.01u {vdd} 127.011u 0 188.01u 0 188.011u {vdd} 189.01u {vdd} 189.011u 0)
vtm tm 0 pwl(0 0 2.01u 0 2.011u {vdd} 3.01u {vdd} 3.011u 0 64.01u 0 64.011u {vdd} 65.01u {vdd} 65.011u 0
+ 126.01u 0 126.011u {vdd} 127.01u {vdd} 127.011u 0 188.01u 0 188.011u {vdd} 189.01u {vdd} 189.011u 0)

xdut inp inn outp outn ibias clk rst_n start tm flag busy vdd 0 keihold

* HOLD START
* The hold capacitors start at the common mode, as after a hold with no correction. Left floating behind the open
* switches, they stall the operating point.
.ic v(xdut.hp)=0.3 v(xdut.hn)=0.3

.control
tran 10n 250u 0 50n
let vd = v(outp) - v(outn)
let loop = v(xdut.loop)
let strobe = v(xdut.strobe)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata flag.dat vd loop strobe busy flag supply
.endc
.end
