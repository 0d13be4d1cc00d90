keihold noise: input-referred noise current, loop held
.include $ROOT/cells/keihold_core.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd ibias 10u

* SOURCE
* The row's source is 2 pF per side. The 500 Ohm is left out, its noise and its loading, because across the
* inputs it raises the op-amp's noise gain to about 11 (9.8 pA/rtHz at tt with it, noiseless). The 10 mV
* offset is carried in Norton form, 10 uA being the offset through 1 kOhm into a virtual ground.
cinp inp 0 2p
cinn inn 0 2p
iin inn inp dc 10u ac 1

* LOAD
coutp outp 0 1p
coutn outn 0 1p
rload outp outn 20k

* CONTROL
vint_en int_en 0 {vdd}
vint_rst int_rst 0 0
vloop loop 0 {vdd}
vcmp_en cmp_en 0 0
vstrobe strobe 0 0

* HOLD TIES
* 1 TOhm while the loop sets the gates, 10 MOhm once the sources carry the loop's voltages. Their noise is part
* of the bench and stays in the result, about 0.06 pA/rtHz each at the input at tt, as C_H shunts it.
rtiep hp tiep 1e12
rtien hn tien 1e12
vtiep tiep 0 0
vtien tien 0 0

xcore inp inn outp outn outp outn intp intn intp intn ibias int_en int_rst loop cmp_en strobe hi lo hp hn vdd 0
+ keihold_core

* SOLVER
* SPARSE 1.3, not the configuration's KLU, which breaks .noise. The last .option line wins.
.option sparse

.control
* LOOP CLOSED
* Should this point fail to converge, ngspice falls back to a transient op. It is given 100 us, many loop time
* constants, and a loop still moving shows as a differential current in R_int, checked below.
optran 1 1 1 100n 100u 0
op
set loopplot = $curplot
let hp_loop = v(hp)
let hn_loop = v(hn)
let unsettled_mv = 1e3 * abs(v(outp) - v(xcore.sumn) - v(outn) + v(xcore.sump))

* HELD
alter vint_en dc = 0
alter vloop dc = 0
alter vtiep dc = hp_loop
alter vtien dc = hn_loop
alter rtiep = 10meg
alter rtien = 10meg
op
set heldplot = $curplot
let vhold_mv = 1e3 * (v(hp) - v(hn))
let vout_mv = 1e3 * (v(outp) - v(outn))
* both split tails of the gm, read from the PSP instances inside the kit's subcircuits
let itail_ua = 1e6 * (abs(@n.xcore.xgm.xmta.nsg13_lv_pmos[ids]) + abs(@n.xcore.xgm.xmtb.nsg13_lv_pmos[ids]))
let held_error_mv = 1e3 * max(abs(v(hp) - {$loopplot}.hp_loop), abs(v(hn) - {$loopplot}.hn_loop))

* NOISE AT 1 MHZ
* Referred to iin, the input noise is the differential output noise over |Zt|. A value that is not a positive
* number (nan) fails the row. ngspice 45 refuses .noise under KLU, so the default solver is kept. Each device's
* contribution goes to noise_parts.txt, which the measurement sums by block.
noise v(outp,outn) iin lin 1 1meg 1meg 1
print all > noise_parts.txt
let in_pa = 1e12 * inoise_spectrum
let noise_valid = in_pa gt 0

* FIGURES
let vhold_mv = {$heldplot}.vhold_mv
let itail_ua = {$heldplot}.itail_ua
let held_error_mv = {$heldplot}.held_error_mv
let vout_mv = {$heldplot}.vout_mv
let unsettled_mv = {$loopplot}.unsettled_mv
if noise_valid eq 0
  echo noise is not a positive number so in_pa is forced to 1000
  let in_pa = 1e3
end
if unsettled_mv gt 0.1
  echo loop point not settled so in_pa is forced to 1000
  let in_pa = 1e3
end
if held_error_mv gt 1
  echo held gates moved more than 1 mV from the loop point so in_pa is forced to 1000
  let in_pa = 1e3
end
print vhold_mv itail_ua held_error_mv vout_mv
print in_pa

* CURVE FOR THE DATASHEET
* the spectrum is the plot before the integrated one
noise v(outp,outn) iin dec 10 10k 100meg
setplot previous
let in_curve = 1e12 * inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.dat in_curve
.endc
.end
