.subckt keihold_core inp inn outp outn tiap tian intp intn iop ion ibias int_en int_rst loop cmp_en strobe hi lo hp hn
+ vdd vss

* OPEN OP-AMP OUTPUTS
* The TIA op-amp drives tiap and tian, the integrator op-amp iop and ion. Every parent joins them to outp, outn,
* intp and intn, and the stability testbench breaks its loops there.

* SUPPLY PROBES
* 0 V sources, one for each block, from which a testbench reads that block's supply current
vpbias vdd vdd_bias 0
vptia vdd vdd_tia 0
vpint vdd vdd_int 0
vpsw vdd vdd_sw 0
vpgm vdd vdd_gm 0
vpcmp vdd vdd_cmp 0

* BIAS
xbias ibias vcm ib_tia ib_int ib_gm ib_cmp vdd_bias vss bias

* TIA
* inp drives the inverting input, so a current into inp lowers v(outp, outn)
* hb and nc low until the bandwidth code drives them: normal bias, the narrow modes' Miller section off
xtia inn inp tiap tian vcm ib_tia vss vss vdd_tia vss tia_opamp
* Rf: four 1.25 kOhm rppd units per side, the unit the comparator ladder copies
xrfp1 outp rfp1 vss rppd w=2u l=9.4u b=0
xrfp2 rfp1 rfp2 vss rppd w=2u l=9.4u b=0
xrfp3 rfp2 rfp3 vss rppd w=2u l=9.4u b=0
xrfp4 rfp3 inp vss rppd w=2u l=9.4u b=0
xrfn1 outn rfn1 vss rppd w=2u l=9.4u b=0
xrfn2 rfn1 rfn2 vss rppd w=2u l=9.4u b=0
xrfn3 rfn2 rfn3 vss rppd w=2u l=9.4u b=0
xrfn4 rfn3 inn vss rppd w=2u l=9.4u b=0
* Cf: 12.5 pF per side for the 2.55 MHz pole, two MIM plates each
xcfp1 outp inp cap_cmim w=64.5u l=64.5u
xcfp2 outp inp cap_cmim w=64.5u l=64.5u
xcfn1 outn inn cap_cmim w=64.5u l=64.5u
xcfn2 outn inn cap_cmim w=64.5u l=64.5u
Cw_inp inp vss 60f
Cw_inn inn vss 60f
Cw_outp outp vss 80f
Cw_outn outn vss 80f

* INTEGRATOR
* C_H is the integrating capacitor, so the correction it holds is the integrator's state and a restart resumes from
* it. In hold the sample switch opens and the op-amp ties the summing plates to vcm, which also takes the
* integrator's offset out of the held correction, leaving (1 - 2*Rf*Gm) of it at the output.
* R_int 175 kOhm per side (five 35 kOhm units) with C_H 20 pF: tau_int = 3.5 us. The 0 V sources at its input are
* where the stability testbench injects into the offset-cancellation loop.
vrintp outp rip0 0
vrintn outn rin0 0
xrip1 rip0 rip1 vss rppd w=0.5u l=67.3u b=0
xrip2 rip1 rip2 vss rppd w=0.5u l=67.3u b=0
xrip3 rip2 rip3 vss rppd w=0.5u l=67.3u b=0
xrip4 rip3 rip4 vss rppd w=0.5u l=67.3u b=0
xrip5 rip4 sumn vss rppd w=0.5u l=67.3u b=0
xrin1 rin0 rin1 vss rppd w=0.5u l=67.3u b=0
xrin2 rin1 rin2 vss rppd w=0.5u l=67.3u b=0
xrin3 rin2 rin3 vss rppd w=0.5u l=67.3u b=0
xrin4 rin3 rin4 vss rppd w=0.5u l=67.3u b=0
xrin5 rin4 sump vss rppd w=0.5u l=67.3u b=0
xint sump sumn iop ion vcm ib_int int_en int_rst vdd_int vss int_opamp
Cw_sump sump vss 30f
Cw_sumn sumn vss 30f
Cw_intp intp vss 50f
Cw_intn intn vss 50f

* SAMPLE AND HOLD
xsw intp intn hp hn loop vdd_sw vss sample_switch
* C_H: 20 pF per side, four plates each, bottom plates on the summing nodes. The gm pair's gate leakage at 85 C
* sets its size through the hold drift.
xchp1 sumn hp cap_cmim w=57.7u l=57.7u
xchp2 sumn hp cap_cmim w=57.7u l=57.7u
xchp3 sumn hp cap_cmim w=57.7u l=57.7u
xchp4 sumn hp cap_cmim w=57.7u l=57.7u
xchn1 sump hn cap_cmim w=57.7u l=57.7u
xchn2 sump hn cap_cmim w=57.7u l=57.7u
xchn3 sump hn cap_cmim w=57.7u l=57.7u
xchn4 sump hn cap_cmim w=57.7u l=57.7u
Cw_hp hp vss 50f
Cw_hn hn vss 50f

* CORRECTION
* a positive v(hp, hn) drives current into inn and out of inp, against the offset that raised it
xgm hp hn inn inp vcm ib_gm vdd_gm vss gm

* WINDOW COMPARATOR
xcmp outp outn cmp_en strobe hi lo ib_cmp vdd_cmp vss window_comp

.ends keihold_core
