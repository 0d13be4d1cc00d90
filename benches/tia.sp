keihold tia: the TIA op-amp alone with its feedback network, source and load
.include $ROOT/cells/bias.sp

* SUPPLY AND BIAS
* the channel's bias cell makes vcm and the op-amp's 10 uA from the bench current
vdd vdd 0 {vdd}
iref vdd ibias 10u
xbias ibias vcm ib_tia vdd vdd vdd vdd 0 bias

* SOURCE
* 500 Ohm and 2 pF per side from a floating source, test current into inp and out of inn
rsrcp srcp inp 500
rsrcn srcn inn 500
vsrc srcp srcn dc 0
cinp inp 0 2p
cinn inn 0 2p
iin inn inp dc 0 ac 1

* FEEDBACK
* Rf as four 1.25 kOhm rppd units and Cf as two MIM plates per side, as in keihold_core
xrfp1 outp rfp1 0 rppd w=2u l=9.4u b=0
xrfp2 rfp1 rfp2 0 rppd w=2u l=9.4u b=0
xrfp3 rfp2 rfp3 0 rppd w=2u l=9.4u b=0
xrfp4 rfp3 inp 0 rppd w=2u l=9.4u b=0
xrfn1 outn rfn1 0 rppd w=2u l=9.4u b=0
xrfn2 rfn1 rfn2 0 rppd w=2u l=9.4u b=0
xrfn3 rfn2 rfn3 0 rppd w=2u l=9.4u b=0
xrfn4 rfn3 inn 0 rppd w=2u l=9.4u b=0
xcfp1 outp inp cap_cmim w=64.5u l=64.5u
xcfp2 outp inp cap_cmim w=64.5u l=64.5u
xcfn1 outn inn cap_cmim w=64.5u l=64.5u
xcfn2 outn inn cap_cmim w=64.5u l=64.5u

* LOAD
* 1 pF per side and 20 kOhm across, with the integrator's 175 kOhm inputs
coutp outp 0 1p
coutn outn 0 1p
rload outp outn 20k
rintp outp vcm 175k
rintn outn vcm 175k

* inp drives the inverting input, as in keihold_core
xtia inn inp outp outn vcm ib_tia 0 0 vdd 0 tia_opamp

.control
op
let vout_mv = 1e3 * (v(outp) - v(outn))
let vcmo_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm))
print vout_mv vcmo_mv

* TRANSIMPEDANCE
* output over the current that enters inp through the 500 Ohm, as in the channel testbench
ac lin 1 100k 100k
let zt_db = db((v(outp) - v(outn)) / (1 + (v(srcp) - v(inp)) / 500))
print zt_db
.endc
.end
