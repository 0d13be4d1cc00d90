keihold stability: loop gain and phase margin of every loop
.include $ROOT/cells/keihold_core.sp

* SUPPLY
vdd vdd 0 {vdd}

* SOURCE AND LOAD
* as in the channel testbench: floating 10 mV offset, 500 Ohm and 2 pF per input side, 1 pF per output side and
* 20 kOhm across
.subckt source_load inp inn outp outn ibias vdd
iref vdd ibias 10u
vsrc srcp srcn dc 10m
rsrcp srcp inp 500
rsrcn srcn inn 500
cinp inp 0 2p
cinn inn 0 2p
coutp outp 0 1p
coutn outn 0 1p
rload outp outn 20k
.ends source_load

* DIFFERENTIAL LOOPS
* TIA and integrator loops, by Tian's double injection in differential form. Each break sits between an op-amp's
* output pins (tiap, tian, iop, ion of keihold_core) and its network, so the op-amp sees its true load. Seen from
* the TIA break, the offset-cancellation path closes a positive loop back through Rf, so 1 F on the first node of
* R_int kills it in AC, and it is measured on its own below. The integrator's own loop closes through C_H and stays.
* Every loop but the offset cancellation runs with the integrator on and the switch closed, the state that one
* operating point defines.
xsl_dm dm_inp dm_inn dm_outp dm_outn dm_ibias vdd source_load
xdm dm_inp dm_inn dm_outp dm_outn dm_tiap dm_tian dm_intp dm_intn dm_iop dm_ion dm_ibias vdd 0 vdd 0 0 dm_hi dm_lo
+ dm_hp dm_hn vdd 0 keihold_core
ckrp xdm.rip1 0 1
ckrn xdm.rin1 0 1
vbtp dm_outp dm_tiap dc 0 ac 0
vbtn dm_outn dm_tian dc 0 ac 0 180
ibtp 0 dm_outp dc 0 ac 0
ibtn 0 dm_outn dc 0 ac 0 180
vbip dm_intp dm_iop dc 0 ac 0
vbin dm_intn dm_ion dc 0 ac 0 180
ibip 0 dm_intp dc 0 ac 0
ibin 0 dm_intn dc 0 ac 0 180

* COMMON-MODE LOOPS
* The three CMFB loops close inside their cells, so they are measured on the real core by Blackman's formula,
* T = Z_dead / Z - 1. Z is the common-mode impedance at the loop's output pins, and Z_dead the same with 1 F on the
* nodes through which the cell's CMFB acts (reached by their flattened names), which kills the loop in AC and leaves
* the operating point alone. Shorting the port opens the loop, so the formula needs no second return ratio. The TIA's
* CMFB acts through its error pair's output (na), which drives half of the first stage's loads and, through pcm, the
* output PMOS, so 1 F there breaks every CMFB path.
xsl_cm cm_inp cm_inn cm_outp cm_outn cm_ibias vdd source_load
xcm cm_inp cm_inn cm_outp cm_outn cm_outp cm_outn cm_intp cm_intn cm_intp cm_intn cm_ibias vdd 0 vdd 0 0 cm_hi cm_lo
+ cm_hp cm_hn vdd 0 keihold_core
itcp 0 cm_outp dc 0 ac 0
itcn 0 cm_outn dc 0 ac 0
iicp 0 cm_intp dc 0 ac 0
iicn 0 cm_intn dc 0 ac 0
igcp 0 cm_inn dc 0 ac 0
igcn 0 cm_inp dc 0 ac 0
cktia xcm.xtia.na 0 1e-18
ckint xcm.xint.ncm 0 1e-18
ckgm xcm.xgm.ncm 0 1e-18

* TIA IN THE BANDWIDTH MODES
* The op-amp alone, with its own bias cell, the core's Rf, and Cf of 2 pF (widest mode, high bias, the narrow modes'
* Miller section off) or 42 pF (narrowest mode, normal bias, section on), each with the 2 pF source alone and with
* 500 Ohm per side. Cf is ideal here, and the gm cell's output is left off, since the bandwidth array is not built
* yet. The break sits at the op-amp's outputs, as for the core.
.subckt tia_mode inp inn outp outn hb nc vdd params: cf=2p rs=500
iref vdd ibias 10u
xbias ibias vcm ib vdd vdd vdd vdd 0 bias
rsrcp srcp inp {rs}
rsrcn srcn inn {rs}
vsrc srcp srcn dc 0
cinp inp 0 2p
cinn inn 0 2p
xrfp1 outp rfp1 0 rppd w=2u l=9.4u b=0
xrfp2 rfp1 rfp2 0 rppd w=2u l=9.4u b=0
xrfp3 rfp2 rfp3 0 rppd w=2u l=9.4u b=0
xrfp4 rfp3 inp 0 rppd w=2u l=9.4u b=0
xrfn1 outn rfn1 0 rppd w=2u l=9.4u b=0
xrfn2 rfn1 rfn2 0 rppd w=2u l=9.4u b=0
xrfn3 rfn2 rfn3 0 rppd w=2u l=9.4u b=0
xrfn4 rfn3 inn 0 rppd w=2u l=9.4u b=0
cfp outp inp {cf}
cfn outn inn {cf}
coutp outp 0 1p
coutn outn 0 1p
rload outp outn 20k
rintp outp vcm 175k
rintn outn vcm 175k
xtia inn inp tiap tian vcm ib hb nc vdd 0 tia_opamp
vbtp outp tiap dc 0 ac 0
vbtn outn tian dc 0 ac 0 180
ibtp 0 outp dc 0 ac 0
ibtn 0 outn dc 0 ac 0 180
.ends tia_mode
xmode_wide md_wp md_wn md_wop md_won vdd 0 vdd tia_mode cf=2p rs=1e12
xmode_wide_rs md_wrp md_wrn md_wrop md_wron vdd 0 vdd tia_mode cf=2p rs=500
xmode_narrow md_np md_nn md_nop md_non 0 vdd vdd tia_mode cf=42p rs=1e12
xmode_narrow_rs md_nrp md_nrn md_nrop md_nron 0 vdd vdd tia_mode cf=42p rs=500

* OFFSET-CANCELLATION LOOP
* Real core in LOOP, driven at the 0 V sources between the TIA's outputs and R_int, and T = -v(out) / v(R_int). R_int
* is 175 kOhm against the TIA's closed-loop output resistance of a few Ohm, so voltage injection alone is exact. The
* loop passes through the integrator with its own loop closed through C_H.
xsl_dc dc_inp dc_inn dc_outp dc_outn dc_ibias vdd source_load
xdc dc_inp dc_inn dc_outp dc_outn dc_outp dc_outn dc_intp dc_intn dc_intp dc_intn dc_ibias vdd 0 vdd 0 0 dc_hi dc_lo
+ dc_hp dc_hn vdd 0 keihold_core

* 1 TOhm on every node, as in the held testbenches: the operating points of the five circuits are solved as one,
* and at tt_1v20_27 gmin and source stepping failed on them, so ngspice's transient fallback left the broken and
* the joined core apart.
.option rshunt=1e12

.control
* OPERATING POINT
* The broken cores must sit where the joined loop-closed core sits, within 1 mV.
op
let dcoc_int_cm_v = (v(dc_intp) + v(dc_intn)) / 2
let dcoc_int_dm_mv = 1000 * (v(dc_intp) - v(dc_intn))
print dcoc_int_cm_v dcoc_int_dm_mv
let hold = v(cm_hp) - v(cm_hn)
let open_error = max(abs(v(dm_hp) - v(dm_hn) - hold), abs(v(dm_outp) + v(dm_outn) - v(cm_outp) - v(cm_outn)))
let dcoc_error = max(abs(v(dc_hp) - v(dc_hn) - hold), abs(v(dc_hp) + v(dc_hn) - v(cm_hp) - v(cm_hn)))

* TIA DIFFERENTIAL, VOLTAGE THEN CURRENT
alter @vbtp[acmag] = 1
alter @vbtn[acmag] = 1
ac dec 40 10 1g
alter @vbtp[acmag] = 0
alter @vbtn[acmag] = 0
alter @ibtp[acmag] = 1
alter @ibtn[acmag] = 1
ac dec 40 10 1g
alter @ibtp[acmag] = 0
alter @ibtn[acmag] = 0

* INTEGRATOR DIFFERENTIAL, VOLTAGE THEN CURRENT
alter @vbip[acmag] = 1
alter @vbin[acmag] = 1
ac dec 40 10 1g
alter @vbip[acmag] = 0
alter @vbin[acmag] = 0
alter @ibip[acmag] = 1
alter @ibin[acmag] = 1
ac dec 40 10 1g
alter @ibip[acmag] = 0
alter @ibin[acmag] = 0

* TIA CMFB, LIVE THEN KILLED
alter @itcp[acmag] = 1
alter @itcn[acmag] = 1
ac dec 40 10 1g
alter cktia = 1
ac dec 40 10 1g
alter cktia = 1e-18
alter @itcp[acmag] = 0
alter @itcn[acmag] = 0

* INTEGRATOR CMFB, LIVE THEN KILLED
alter @iicp[acmag] = 1
alter @iicn[acmag] = 1
ac dec 40 10 1g
alter ckint = 1
ac dec 40 10 1g
alter ckint = 1e-18
alter @iicp[acmag] = 0
alter @iicn[acmag] = 0

* GM CMFB, LIVE THEN KILLED
alter @igcp[acmag] = 1
alter @igcn[acmag] = 1
ac dec 40 10 1g
alter ckgm = 1
ac dec 40 10 1g
alter ckgm = 1e-18
alter @igcp[acmag] = 0
alter @igcn[acmag] = 0

* OFFSET CANCELLATION
alter @v.xdc.vrintp[acmag] = 1
alter @v.xdc.vrintn[acmag] = 1
alter @v.xdc.vrintn[acphase] = 180
ac dec 40 10 1g
alter @v.xdc.vrintp[acmag] = 0
alter @v.xdc.vrintn[acmag] = 0

* TIA IN THE BANDWIDTH MODES, VOLTAGE THEN CURRENT
* The four mode circuits share nothing but vdd, so each injection drives all four at once.
foreach mode wide wide_rs narrow narrow_rs
  alter @v.xmode_{$mode}.vbtp[acmag] = 1
  alter @v.xmode_{$mode}.vbtn[acmag] = 1
end
ac dec 40 10 1g
foreach mode wide wide_rs narrow narrow_rs
  alter @v.xmode_{$mode}.vbtp[acmag] = 0
  alter @v.xmode_{$mode}.vbtn[acmag] = 0
  alter @i.xmode_{$mode}.ibtp[acmag] = 1
  alter @i.xmode_{$mode}.ibtn[acmag] = 1
end
ac dec 40 10 1g

* LOOP GAINS
* Tian per side: tv = -v(pin) / v(net) under voltage injection, ti = -i(pin) / i(net) under current injection
setplot new
let f = real(ac1.frequency)
let vnet = (ac1.v(dm_outp) - ac1.v(dm_outn)) / 2
let ipin = (ac2.i(vbtn) - ac2.i(vbtp)) / 2
let tv = (1 - vnet) / vnet
let ti = -ipin / (1 + ipin)
let t_tia = (tv * ti - 1) / (tv + ti + 2)
let vnet = (ac3.v(dm_intp) - ac3.v(dm_intn)) / 2
let ipin = (ac4.i(vbin) - ac4.i(vbip)) / 2
let tv = (1 - vnet) / vnet
let ti = -ipin / (1 + ipin)
let t_int = (tv * ti - 1) / (tv + ti + 2)
let t_tia_cm = (ac6.v(cm_outp) + ac6.v(cm_outn)) / (ac5.v(cm_outp) + ac5.v(cm_outn)) - 1
let t_int_cm = (ac8.v(cm_intp) + ac8.v(cm_intn)) / (ac7.v(cm_intp) + ac7.v(cm_intn)) - 1
let t_gm_cm = (ac10.v(cm_inp) + ac10.v(cm_inn)) / (ac9.v(cm_inp) + ac9.v(cm_inn)) - 1
let t_dcoc = -(ac11.v(dc_outp) - ac11.v(dc_outn)) / (ac11.v(xdc.rip0) - ac11.v(xdc.rin0))
let vnet = (ac12.v(md_wop) - ac12.v(md_won)) / 2
let ipin = (ac13.i(v.xmode_wide.vbtn) - ac13.i(v.xmode_wide.vbtp)) / 2
let tv = (1 - vnet) / vnet
let ti = -ipin / (1 + ipin)
let t_wide = (tv * ti - 1) / (tv + ti + 2)
let a_wide = t_wide * (ac12.v(md_wop) - ac12.v(md_won)) / (ac12.v(md_wn) - ac12.v(md_wp))
let vnet = (ac12.v(md_wrop) - ac12.v(md_wron)) / 2
let ipin = (ac13.i(v.xmode_wide_rs.vbtn) - ac13.i(v.xmode_wide_rs.vbtp)) / 2
let tv = (1 - vnet) / vnet
let ti = -ipin / (1 + ipin)
let t_wide_rs = (tv * ti - 1) / (tv + ti + 2)
let a_wide_rs = t_wide_rs * (ac12.v(md_wrop) - ac12.v(md_wron)) / (ac12.v(md_wrn) - ac12.v(md_wrp))
let vnet = (ac12.v(md_nop) - ac12.v(md_non)) / 2
let ipin = (ac13.i(v.xmode_narrow.vbtn) - ac13.i(v.xmode_narrow.vbtp)) / 2
let tv = (1 - vnet) / vnet
let ti = -ipin / (1 + ipin)
let t_narrow = (tv * ti - 1) / (tv + ti + 2)
let a_narrow = t_narrow * (ac12.v(md_nop) - ac12.v(md_non)) / (ac12.v(md_nn) - ac12.v(md_np))
let vnet = (ac12.v(md_nrop) - ac12.v(md_nron)) / 2
let ipin = (ac13.i(v.xmode_narrow_rs.vbtn) - ac13.i(v.xmode_narrow_rs.vbtp)) / 2
let tv = (1 - vnet) / vnet
let ti = -ipin / (1 + ipin)
let t_narrow_rs = (tv * ti - 1) / (tv + ti + 2)
let a_narrow_rs = t_narrow_rs * (ac12.v(md_nrop) - ac12.v(md_nron)) / (ac12.v(md_nrn) - ac12.v(md_nrp))

* OP-AMP GAINS IN THE CIRCUIT
* The TIA op-amp's gain with its real load is its return ratio over the network's transfer from its output to
* its inputs, A = T * v(net) / v(in). The voltage at the op-amp's own pins under injection would read about 10 dB
* high, because the injection also drives the op-amp's output resistance. Its non-inverting input is the core's
* inn. The integrator's gain is read in the offset-cancellation core, where nothing is injected at its outputs.
* 10 Hz stands for DC.
let a_tia = t_tia * (ac1.v(dm_outp) - ac1.v(dm_outn)) / (ac1.v(dm_inn) - ac1.v(dm_inp))
let a_int = (ac11.v(dc_intp) - ac11.v(dc_intn)) / (ac11.v(xdc.sump) - ac11.v(xdc.sumn))
let k100 = 0
let k = 0
dowhile k < length(f)
  if f[k] < 100.1k
    let k100 = k
  end
  let k = k + 1
end
let a_tia_dc_db = db(a_tia[0])
let a_tia_100k_db = db(a_tia[k100])
let t_tia_100k_db = db(t_tia[k100])
let a_int_dc_db = db(a_int[0])
let f100 = f[k100]

* PHASE MARGINS
* Every fall of |T| through 1 is checked and the smallest margin printed, with its frequency. A loop that never
* falls through 1 prints 0 degrees. The margin is 180 degrees plus the phase, wrapped to within 180 degrees, because
* the integrator CMFB's open loop has a right-half-plane pole (the input pair's common-mode gain closes a positive
* loop through C_int once the CMFB is cut) and its T turns counter-clockwise on the way to the crossing.
let n = length(f)
foreach loop tia tia_cm int int_cm gm_cm dcoc wide wide_rs narrow narrow_rs
  let mag = db(t_{$loop})
  let phase = 180 / pi * cph(t_{$loop})
  let pm = 1000
  let ugf = 0
  let k = 1
  dowhile k < n
    if mag[k - 1] >= 0 and mag[k] < 0
      let w = mag[k - 1] / (mag[k - 1] - mag[k])
      let margin = 180 + phase[k - 1] + w * (phase[k] - phase[k - 1])
      let margin = margin - 360 * floor((margin + 180) / 360)
      if margin < pm
        let pm = margin
        let ugf = 10 ^ (log10(f[k - 1]) + w * (log10(f[k]) - log10(f[k - 1])))
      end
    end
    let k = k + 1
  end
  if pm = 1000
    let first = mag[0]
    let peak = vecmax(mag)
    echo "$loop: |T| never falls through 1 between 10 Hz and 1 GHz (start $&first dB, peak $&peak dB)"
    let pm = 0
  end
  let pm_{$loop}_deg = pm
  let ugf_{$loop}_mhz = ugf / 1e6
end

* BANDWIDTH MODES
* The worse of the two sources in each mode, and the op-amp's own unity-gain frequency with its load in each bias
* setting, where |A| falls through 1.
let pm_tia_wide_deg = pm_wide_deg
if pm_wide_rs_deg < pm_tia_wide_deg
  let pm_tia_wide_deg = pm_wide_rs_deg
end
let pm_tia_narrow_deg = pm_narrow_deg
if pm_narrow_rs_deg < pm_tia_narrow_deg
  let pm_tia_narrow_deg = pm_narrow_rs_deg
end
foreach setting wide narrow
  let mag = db(a_{$setting})
  let ugf = 0
  let k = 1
  dowhile k < n
    if mag[k - 1] >= 0 and mag[k] < 0
      let w = mag[k - 1] / (mag[k - 1] - mag[k])
      let ugf = 10 ^ (log10(f[k - 1]) + w * (log10(f[k]) - log10(f[k - 1])))
    end
    let k = k + 1
  end
  let ugf_opamp_{$setting}_mhz = ugf / 1e6
end
let ugf_opamp_high_mhz = ugf_opamp_wide_mhz
let ugf_opamp_normal_mhz = ugf_opamp_narrow_mhz

* CHECKS
let open_error = op1.open_error
let dcoc_error = op1.dcoc_error
if open_error > 1e-3
  echo "broken core differs from the joined core by $&open_error V"
  let pm_tia_deg = 0
  let pm_int_deg = 0
end
* A kill capacitor on a node that the netlist does not have would make a floating node of its own and kill nothing.
let kill_low = op1.v(xcm.xtia.na)
if op1.v(xcm.xint.ncm) < kill_low
  let kill_low = op1.v(xcm.xint.ncm)
end
if op1.v(xcm.xgm.ncm) < kill_low
  let kill_low = op1.v(xcm.xgm.ncm)
end
if kill_low < 0.05
  echo "a CMFB kill node sits at $&kill_low V, so it is not the cell's own node"
  let pm_tia_cm_deg = 0
  let pm_int_cm_deg = 0
  let pm_gm_cm_deg = 0
end
if dcoc_error > 1e-3
  echo "offset-cancellation core differs from the joined core by $&dcoc_error V"
  let pm_dcoc_deg = 0
end
print pm_tia_deg ugf_tia_mhz pm_tia_cm_deg ugf_tia_cm_mhz pm_int_deg ugf_int_mhz
print pm_int_cm_deg ugf_int_cm_mhz pm_gm_cm_deg ugf_gm_cm_mhz pm_dcoc_deg ugf_dcoc_mhz
print a_tia_dc_db a_tia_100k_db t_tia_100k_db a_int_dc_db
print pm_tia_wide_deg pm_wide_deg pm_wide_rs_deg pm_tia_narrow_deg pm_narrow_deg pm_narrow_rs_deg
print ugf_opamp_high_mhz ugf_opamp_normal_mhz
.endc
.end
