keihold swing: held channel, 100 kHz tone stepped into compression
.include $ROOT/cells/keihold_core.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd ibias 10u

* SOURCE
* Floating 100 kHz tone, 500 Ohm and 2 pF per side, no offset. Its amplitude steps every two periods, at a zero
* crossing of the tone, from 10 mV (10 uA into the virtual grounds) to 400 mV, far past clipping at every corner.
* The gain is taken against the source's short-circuit current, emf over 1 kOhm. Once the output clips the inputs
* leave virtual ground and the current that actually flows grows slowly, so a gain taken against it would reach
* 1 dB only deep in clipping. The last point of the envelope lies past the run, because pwl extends its last
* segment.
benv env 0 v = pwl(time,
+ 0, 10m, 20u, 10m, 20.001u, 40m, 40u, 40m, 40.001u, 60m, 60u, 60m, 60.001u, 70m, 80u, 70m, 80.001u, 80m,
+ 100u, 80m, 100.001u, 90m, 120u, 90m, 120.001u, 100m, 140u, 100m, 140.001u, 115m, 160u, 115m, 160.001u, 130m,
+ 180u, 130m, 180.001u, 150m, 200u, 150m, 200.001u, 175m, 220u, 175m, 220.001u, 200m, 240u, 200m, 240.001u,
+ 230m, 260u, 230m, 260.001u, 260m, 280u, 260m, 280.001u, 300m, 300u, 300m, 300.001u, 350m, 320u, 350m,
+ 320.001u, 400m, 350u, 400m)
bsrc srcp srcn v = v(env) * sin(2 * pi * 100k * time)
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
* operating point. Against C_H the inductors resonate near 1 Hz, so over the run the held nodes float.
lhp hp xcore.vcm 1g
lhn hn xcore.vcm 1g

* The integrator is off and its summing nodes have no DC path, so 1 TOhm on every node keeps the operating point
* solvable.
.option rshunt=1e12

.save v(outp) v(outn) v(srcp) v(srcn) v(env)

.control
tran 50n 340u 0 50n
let vd = v(outp) - v(outn)
let isrc = (v(srcp) - v(srcn)) / 1000
let drive = v(env)
set wr_singlescale
set wr_vecnames
wrdata swing.dat vd isrc drive
.endc
.end
