.subckt gm inp inn outp outn vcm ib vdd vss

* BIAS
* reference diode, 10 uA from the bias block. L = 2 um lowers the mirrors' gm/ID and so the tails' noise, and
* still leaves 50 mV above Vdsat at ss_1v08_m40.
xmb ib ib vdd vdd sg13_lv_pmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* TAIL BIAS FILTER
* 200 kOhm and 10 pF to vdd, a pole at 80 kHz. The held pair is unbalanced, so noise common to both tails reaches
* the output differentially. Unfiltered, the diode and bias-block noise is about a tenth of the input noise power
* at 1 MHz.
xrf1 ib ibm vss rppd w=0.5u l=192u b=0
xrf2 ibm ibf vss rppd w=0.5u l=192u b=0
xcf1 ibf vdd cap_cmim w=57.7u l=57.7u
xcf2 ibf vdd cap_cmim w=57.7u l=57.7u

* SPLIT TAILS
* 20 uA each, so either side can steer the full 15 uA range with margin
xmta sa ibf vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=4.35p ad=4.35p ps=28.7u pd=28.7u
xmtb sb ibf vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=4.35p ad=4.35p ps=28.7u pd=28.7u

* INPUT PAIR
* Gate tunnelling into C_H rises with gate area and steeply with |Vgs|, and the pair's flicker noise at 1 MHz falls
* with area. 24/0.3 um runs in weak inversion at 7 um^2, about 40 pA at ff, 85 C against a 45 pA budget. Each
* device sits in its own well at its source, because body effect halved gm with the bulk at vdd.
xm1 outn inp sa sa sg13_lv_pmos w=24u l=0.3u ng=4 as=4.35p ad=4.35p ps=31.5u pd=31.5u
xm2 outp inn sb sb sg13_lv_pmos w=24u l=0.3u ng=4 as=4.35p ad=4.35p ps=31.5u pd=31.5u
* degeneration between the sources: 2/gm + Rs = 10 kOhm for Gm = 100 uS
xrs sa sb vss rppd w=1u l=18.4u b=0

* OUTPUT SINKS
* 20 uA each at Vds = VCM, long so their noise at the virtual ground stays low
xm3 outp ncm vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xm4 outn ncm vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* COMMON-MODE FEEDBACK
* The outputs see only Rf to the held TIA outputs, so the sinks alone give a loop gain near 1. A sense amplifier
* with a high-impedance output at ncm drives the sink gates, and Cc there sets the dominant pole well below the
* 2.5 MHz Rf-Cf pole. A rising output common mode pulls the sense side down and ncm up, so the sinks turn up.
* split 5 uA tails, joined by Rd
xmtc sc ib vdd vdd sg13_lv_pmos w=5u l=2u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
xmtr sr ib vdd vdd sg13_lv_pmos w=5u l=2u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
* Rd = 44 kOhm sets the sense Gm near 20 uS at every corner, so 5 pF puts the crossover near 0.5 MHz
xrd sc sr vss rppd w=0.5u l=84u b=0
* sense pair on the outputs against a reference device at vcm
xmsp ds outp sc vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmsn ds outn sc vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmr ncm vcm sr vdd sg13_lv_pmos w=8u l=1u ng=2 as=1.74p ad=1.74p ps=12.9u pd=12.9u
* mirror load at the sinks' current density, so ncm rests at the diode's voltage
xmds ds ds vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmm ncm ds vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* Cc: 5 pF of MIM
xcc ncm vss cap_cmim w=57.7u l=57.7u

* WIRE LOAD
Cw_sa sa vss 10f
Cw_sb sb vss 10f
Cw_ncm ncm vss 10f
Cw_outp outp vss 20f
Cw_outn outn vss 20f

.ends gm
