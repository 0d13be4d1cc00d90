keihold restart: a cancellation, then starts with the offset unchanged and changed, in LOOP, in TEST and forced
.include $ROOT/cells/keihold_core.sp
.include $ROOT/cells/keihold.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd ibias 10u

* SOURCE
* floating offset, 500 Ohm and 2 pF per side: +10 mV, -10 mV from 357 us, +10 mV from 417 us, +15 mV from 503 us
* and -15 mV from 623 us, each step 1 us ahead of its start
vsrc srcp srcn pwl(0 10m 357u 10m 357.01u -10m 417u -10m 417.01u 10m 503u 10m 503.01u 15m 623u 15m 623.01u -15m)
rsrcp srcp inp 500
rsrcn srcn inn 500
cinp inp 0 2p
cinn inn 0 2p

* LOAD
coutp outp 0 1p
coutn outn 0 1p
rload outp outn 20k

* CLOCK AND RESET
vclk clk 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
vrst rst_n 0 pwl(0 0 1.3u 0 1.301u {vdd})

* START
* One source a start, in series, each high for two clock periods from just after a rising edge. WAKE begins
* 1.5 us after the start's edge and LOOP 5.5 us after it. The names are those of the figures.
vstart01 start s01 pulse(0 {vdd} 2.01u 1n 1n 1u 1)    $ first: cancellation from zero correction
vstart02 s01 s02 pulse(0 {vdd} 62.01u 1n 1n 1u 1)   $ from_hold: offset unchanged
vstart03 s02 s03 pulse(0 {vdd} 122.01u 1n 1n 1u 1)  $ tested: offset unchanged, with the window test
vstart04 s03 s04 pulse(0 {vdd} 177.51u 1n 1n 1u 1)  $ in_test: 1 us into TEST
vstart05 s04 s05 pulse(0 {vdd} 238.01u 1n 1n 1u 1)  $ forced_zero: integrator shorted in WAKE
vstart06 s05 s06 pulse(0 {vdd} 298.01u 1n 1n 1u 1)  $ forced_full: integrator at the opposite full scale
vstart07 s06 s07 pulse(0 {vdd} 358.01u 1n 1n 1u 1)  $ step_m10: offset stepped to -10 mV
vstart08 s07 s08 pulse(0 {vdd} 418.01u 1n 1n 1u 1)  $ step_p10: offset stepped back to +10 mV
vstart09 s08 s09 pulse(0 {vdd} 443.51u 1n 1n 1u 1)  $ in_loop: 20 us into LOOP
vstart10 s09 s10 pulse(0 {vdd} 504.01u 1n 1n 1u 1)  $ step_p15: offset stepped to +15 mV
vstart11 s10 s11 pulse(0 {vdd} 564.01u 1n 1n 1u 1)  $ held_p15: held at +15 uA, offset unchanged
vstart12 s11 s12 pulse(0 {vdd} 624.01u 1n 1n 1u 1)  $ step_m15: offset stepped to -15 mV
vstart13 s12 0 pulse(0 {vdd} 684.01u 1n 1n 1u 1)    $ held_m15: held at -15 uA, offset unchanged

* TEST MODE
* tm rises with the third start and falls one cycle after busy rises, so that run goes through TEST
vtm tm 0 pulse(0 {vdd} 122.01u 1n 1n 2u 1)

xdut inp inn outp outn ibias clk rst_n start tm flag busy vdd 0 keihold

* FORCED INTEGRATOR STATE
* At the start of WAKE the op-amp outputs are shorted together for 100 ns, and in a later run held at -180 mV, the
* correction of -15 uA against the +10 uA held. The forcing paths float, and the force is brief, because the output
* ties carry its current into vcm. Held for 1 us, it pulled vcm to 0.29 V at ff_1v32_85.
vforce0 force0 0 pulse(0 {vdd} 239.51u 1n 1n 100n 1)
vforce1 force1 0 pulse(0 {vdd} 299.51u 1n 1n 100n 1)
sforce0 xdut.intp xdut.intn force0 0 force
sforce1 xdut.intp full force1 0 force
vfull full xdut.intn dc -180m
.model force sw vt={vdd/2} vh=0 ron=1 roff=1e12

* HOLD START
* The hold capacitors start at the common mode, as after a hold with no correction. Left floating behind the open
* switches, they stall the operating point.
.ic v(xdut.hp)=0.3 v(xdut.hn)=0.3

.control
save outp outn xdut.hp xdut.hn xdut.intp xdut.intn start busy xdut.loop xdut.int_en force0 force1 vdd
tran 10n 743u 0 50n
let vd = v(outp) - v(outn)
let vhold = v(xdut.hp) - v(xdut.hn)
let vint = v(xdut.intp) - v(xdut.intn)
let loop = v(xdut.loop)
let int_en = v(xdut.int_en)
let forced = v(force0) + v(force1)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata restart.dat vd vhold vint start busy loop int_en forced supply
.endc
.end
