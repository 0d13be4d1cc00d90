keihold ac: transimpedance and bandwidth, loop held
.include $ROOT/cells/keihold_core.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd ibias 10u

* SOURCE
* floating 10 mV offset, 500 Ohm and 2 pF per side, test current into inp and out of inn
vsrc srcp srcn dc 10m
rsrcp srcp inp 500
rsrcn srcn inn 500
cinp inp 0 2p
cinn inn 0 2p
iin inn inp dc 0 ac 1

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
* 1 TOhm while the loop sets the gates, 10 MOhm once the sources carry the loop's voltages
rtiep hp tiep 1e12
rtien hn tien 1e12
vtiep tiep 0 0
vtien tien 0 0

xcore inp inn outp outn outp outn intp intn intp intn ibias int_en int_rst loop cmp_en strobe hi lo hp hn vdd 0
+ keihold_core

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
let vcm_out_mv = 500 * (v(outp) + v(outn))
let vcm_in_mv = 500 * (v(inp) + v(inn))
* both split tails of the gm, read from the PSP instances inside the kit's subcircuits
let itail_ua = 1e6 * (abs(@n.xcore.xgm.xmta.nsg13_lv_pmos[ids]) + abs(@n.xcore.xgm.xmtb.nsg13_lv_pmos[ids]))
let held_error_mv = 1e3 * max(abs(v(hp) - {$loopplot}.hp_loop), abs(v(hn) - {$loopplot}.hn_loop))

* TRANSIMPEDANCE
* Output over the current that enters inp through the 500 Ohm, as in the channel testbench. Part of the test
* current returns through the source resistors, so the output over the test current reads about 0.5 dB lower.
ac lin 1 100k 100k
set pointplot = $curplot
let zt_db = db((v(outp) - v(outn)) / (1 + (v(srcp) - v(inp)) / 500))
let zt_re = real((v(outp) - v(outn)) / (1 + (v(srcp) - v(inp)) / 500))
let zt_im = imag((v(outp) - v(outn)) / (1 + (v(srcp) - v(inp)) / 500))
let zn_db = db(v(outp) - v(outn))

* BANDWIDTH
* Output over the test current, the source's own Norton current, so that the source impedance shapes the edge
* as it does in the receiver.
* First fall through 3 dB below the 100 kHz value, interpolated on log frequency. Control-section
* comparisons use gt and lt, because > and < redirect output in some commands.
ac dec 100 10k 100meg
let zt = db(v(outp) - v(outn))
let freq = real(frequency)

* CURVE FOR THE DATASHEET
* zt over the test current, zin over the current that enters inp through the 500 Ohm
let zin = db((v(outp) - v(outn)) / (1 + (v(srcp) - v(inp)) / 500))
set wr_singlescale
set wr_vecnames
wrdata ac.dat zt zin
let edge = {$pointplot}.zn_db - 3
let bw_mhz = 0
let k = 1
while k lt length(zt)
  if freq[k] gt 100k
    if zt[k] lt edge
      let slope = (edge - zt[k-1]) / (zt[k] - zt[k-1])
      let bw_mhz = 1e-6 * freq[k-1] * (freq[k] / freq[k-1]) ^ slope
      break
    end
  end
  let k = k + 1
end

* FIGURES
let zt_db = {$pointplot}.zt_db
let zt_re = {$pointplot}.zt_re
let zt_im = {$pointplot}.zt_im
let vhold_mv = {$heldplot}.vhold_mv
let itail_ua = {$heldplot}.itail_ua
let held_error_mv = {$heldplot}.held_error_mv
let vout_mv = {$heldplot}.vout_mv
let vcm_out_mv = {$heldplot}.vcm_out_mv
let vcm_in_mv = {$heldplot}.vcm_in_mv
let unsettled_mv = {$loopplot}.unsettled_mv
if unsettled_mv gt 0.1
  echo loop point not settled so zt_db and bw_mhz are forced to 0
  let zt_db = 0
  let bw_mhz = 0
end
if held_error_mv gt 1
  echo held gates moved more than 1 mV from the loop point so zt_db and bw_mhz are forced to 0
  let zt_db = 0
  let bw_mhz = 0
end
print vhold_mv itail_ua held_error_mv vout_mv vcm_out_mv vcm_in_mv
print zt_db bw_mhz zt_re zt_im
.endc
.end
