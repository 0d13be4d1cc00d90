keihold psrr: supply ripple to the held channel's output
.include $ROOT/cells/keihold_core.sp

* SUPPLY AND BIAS
* 1 V of ripple in AC on vdd. The bench current is ideal, so the ripple reaches the bias only through the cells.
vdd vdd 0 dc {vdd} ac 1
iref vdd ibias 10u

* SOURCE
* floating and silent, 500 Ohm and 2 pF per side, no offset
vsrc srcp srcn dc 0
rsrcp srcp inp 500
rsrcn srcn inn 500
cinp inp 0 2p
cinn inn 0 2p

* LOAD
coutp outp 0 1p
coutn outn 0 1p
rload outp outn 20k

* CONTROL
* held: integrator off, switch open, comparator off
vint_en int_en 0 0
vint_rst int_rst 0 0
vloop loop 0 0
vcmp_en cmp_en 0 0
vstrobe strobe 0 0

xcore inp inn outp outn outp outn intp intn intp intn ibias int_en int_rst loop cmp_en strobe hi lo hp hn vdd 0
+ keihold_core

* HOLD NODES
* Zero correction. Behind the open switch hp and hn have no DC path, so 1 GH from each to vcm sets them for the
* operating point. At 100 kHz an inductor is 0.6 POhm against the 80 kOhm of C_H, so in AC the held nodes float
* as in hold, and the ripple reaches them only through the paths of the real circuit: the open switches and their
* dummies, whose gates the switch drivers hold at vdd and vss, and the gate capacitance of the gm pair. A source
* or a large capacitor on hp and hn would short those paths and hide the supply's pull on the held correction.
* With mismatch the gm offset is left uncancelled, a few mV at the output, which does not move the small-signal
* result.
lhp hp xcore.vcm 1g
lhn hn xcore.vcm 1g

.save v(outp) v(outn) v(vdd)

* The integrator is off and its summing nodes have no DC path, so 1 TOhm on every node keeps the operating point
* solvable, as in the other held testbenches.
.option rshunt=1e12

.control
* OPERATING POINT
op
let vout_mv = 1e3 * (v(outp) - v(outn))
let vcm_out_mv = 500 * (v(outp) + v(outn))
print vout_mv vcm_out_mv

* RIPPLE
* 100 kHz to 1 MHz in ten steps, so both frequencies are points of the sweep
ac lin 10 100k 1meg
let dm = mag(v(outp) - v(outn))
let cm = mag((v(outp) + v(outn)) / 2)
let ripple = mag(v(vdd))
set wr_singlescale
set wr_vecnames
wrdata psrr.dat dm cm ripple
.endc
.end
