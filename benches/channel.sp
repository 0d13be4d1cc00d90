keihold channel: cancellation, hold and a 100 kHz tone
.include $ROOT/cells/keihold_core.sp
.include $ROOT/cells/keihold.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vpref vdd vdd_ref 0
iref vdd_ref ibias 10u

* SOURCE
* floating 10 mV offset, then a 1 mV tone from 65.5 us, 500 Ohm and 2 pF per side
vsrc srcp srcn dc 10m sin(10m 1m 100k 65.5u)
rsrcp srcp inp 500
rsrcn srcn inn 500
cinp inp 0 2p
cinn inn 0 2p

* LOAD
coutp outp 0 1p
coutn outn 0 1p
rload outp outn 20k

* CONTROL
vclk clk 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
vrst rst_n 0 pwl(0 0 1u 0 1.001u {vdd})
vstart start 0 pwl(0 0 2.2u 0 2.201u {vdd} 3.3u {vdd} 3.301u 0)
vtm tm 0 0

xdut inp inn outp outn ibias clk rst_n start tm flag busy vdd 0 keihold

* HOLD START
* The hold capacitors start at the common mode, as after a hold with no correction. Left floating behind the open
* switches, they stall the operating point.
.ic v(xdut.hp)=0.3 v(xdut.hn)=0.3

.control
tran 10n 96u 0 20n
let vd = v(outp) - v(outn)
let loop = v(xdut.loop)
let isrc = (v(srcp) - v(inp)) / 500
let idd = -i(vdd)
let idd_ref = i(vpref)
let idd_bias = i(v.xdut.xcore.vpbias)
let idd_tia = i(v.xdut.xcore.vptia)
let idd_int = i(v.xdut.xcore.vpint)
let idd_sw = i(v.xdut.xcore.vpsw)
let idd_gm = i(v.xdut.xcore.vpgm)
let idd_cmp = i(v.xdut.xcore.vpcmp)
let supply = v(vdd)
let vhold = v(xdut.hp) - v(xdut.hn)
let vcm = v(xdut.xcore.vcm)
let int_en = v(xdut.int_en)
set wr_singlescale
set wr_vecnames
wrdata channel.dat vd loop isrc idd supply vhold vcm int_en idd_ref idd_bias idd_tia idd_int idd_sw idd_gm idd_cmp
.endc
.end
