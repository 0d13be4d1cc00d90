.subckt gm inp inn outp outn vcm ib vdd vss

* BIAS
* reference diode, 10 uA from the bias block, at the tails' density
xmb ib ib vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u

* TAIL BIAS FILTER
* 200 kOhm and 10 pF to vdd, a pole at 80 kHz. The held pair is unbalanced, so the part of the tail noise that
* it turns differential would otherwise reach the input at 1 MHz.
xrf1 ib ibm vss rppd w=0.5u l=192u b=0
xrf2 ibm ibf vss rppd w=0.5u l=192u b=0
xcf1 ibf vdd cap_cmim w=57.7u l=57.7u
xcf2 ibf vdd cap_cmim w=57.7u l=57.7u

* COMMON TAIL
* 35 uA, two halves. One tail shared by both legs puts its noise in common mode, where split tails across the
* degeneration put nearly all of it on the output. 17.5 uA a leg keeps 2.5 uA on the light side at 15 uA of
* correction. 0.6 uA/um keeps Vdsat low enough for 70 mV of margin at ss_1v08_m40_bcs.
xmta st ibf vdd vdd sg13_lv_pmos w=28u l=2u ng=7 as=4.64p ad=4.64p ps=34.32u pd=34.32u
xmtb st ibf vdd vdd sg13_lv_pmos w=28u l=2u ng=7 as=4.64p ad=4.64p ps=34.32u pd=34.32u

* INPUT PAIR
* Weak inversion. Flicker noise falls with gate area, while gate tunnelling into C_H rises with width and
* steeply with |Vgs|. A wide, short device gets the most area for its leakage and the lowest |Vgs|, which is
* also the tail's headroom. 64/0.3 um leaks about 70 pA at ff_1v32_85 with 10 uA of correction.
* Each device sits in its own well at its source.
xm1 outn inp sa sa sg13_lv_pmos w=64u l=0.3u ng=8 as=11.6p ad=9.28p ps=82.9u pd=66.32u
xm2 outp inn sb sb sg13_lv_pmos w=64u l=0.3u ng=8 as=11.6p ad=9.28p ps=82.9u pd=66.32u
* degeneration, 2.9 kOhm a leg: 2/gm + Rs = 10.9 kOhm, a Gm of 92 uS held at 10 uA
xrsa sa st vss rppd w=1u l=10.5u b=0
xrsb sb st vss rppd w=1u l=10.5u b=0

* OUTPUT SINKS
* 17.5 uA each at Vds = VCM. Their noise goes straight to the virtual ground and falls only with current, or
* with a Vdsat that VCM at ss_1v08_85 (0.33 V) does not allow. 7/4 um keeps 54 mV of margin there.
xm3 outp ncm vss vss sg13_lv_nmos w=7u l=4u ng=1 as=2.03p ad=2.03p ps=14.58u pd=14.58u
xm4 outn ncm vss vss sg13_lv_nmos w=7u l=4u ng=1 as=2.03p ad=2.03p ps=14.58u pd=14.58u

* COMMON-MODE FEEDBACK
* The outputs see only Rf to the held TIA outputs, so the sinks alone give a loop gain near 1. A sense amplifier
* with a high-impedance output at ncm drives the sink gates, and Cc there sets the dominant pole well below the
* 2.5 MHz Rf-Cf pole. A rising output common mode pulls the sense side down and ncm up, so the sinks turn up.
* split 5 uA tails, joined by Rd
xmtc sc ib vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xmtr sr ib vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
* Rd = 44 kOhm sets the sense Gm near 20 uS at every corner, so 5 pF puts the crossover near 0.5 MHz
xrd sc sr vss rppd w=0.5u l=84u b=0
* Sense pair on the outputs against a reference device at vcm, in wells at their sources. With the bulk at vdd
* the body effect left the tails in triode at ff_1v32_85, where VCM is 0.69 V.
xmsp ds outp sc sc sg13_lv_pmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xmsn ds outn sc sc sg13_lv_pmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xmr ncm vcmf sr sr sg13_lv_pmos w=16u l=1u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u
* The reference reaches xmr through the same 350 kOhm and 7 pF low-pass as the TIA op-amp's CMFB reference. vcm
* follows the supply; with the reference unfiltered here the held inputs followed vcm while the TIA outputs followed
* the filtered copy, so the ripple drove a common-mode current through Rf that the sinks' mismatch turned
* differential.
xrfv1 vcm vcmf vss rppd w=0.5u l=1330u b=0
xrfv2 vcm vcmf vss rppd w=0.5u l=1330u b=0
xcfv1 vcmf vss cap_cmim w=48u l=48u
xcfv2 vcmf vss cap_cmim w=48u l=48u
* mirror load at the sinks' current density, so ncm rests at the diode's voltage
xmds ds ds vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmm ncm ds vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* Cc: 5 pF of MIM
xcc ncm vss cap_cmim w=57.7u l=57.7u

* WIRE LOAD
Cw_sa sa vss 10f
Cw_sb sb vss 10f
Cw_st st vss 10f
Cw_ncm ncm vss 10f
Cw_outp outp vss 20f
Cw_outn outn vss 20f

.ends gm
