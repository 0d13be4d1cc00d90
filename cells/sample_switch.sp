.subckt sample_switch inp inn outp outn loop vdd vss

* PHASE DRIVERS
* minimum inverters, the switch gates are a few fF
XMdrv1n loopb loop vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMdrv1p loopb loop vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMdrv2n loopd loopb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMdrv2p loopd loopb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* SWITCHES
* Minimum size, for the least channel charge and junction area. Held open, both terminals sit near vcm, so the
* NMOS sees Vgs = -vcm and the PMOS Vsg = vcm - vdd, far below threshold. Ron of a few kOhm is no load on 3.5 us.
XMswpn inp loopd outp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMswpp inp loopb outp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMswnn inn loopd outn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMswnp inn loopb outn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* DUMMIES
* half the switch channel, source and drain on the held node
XMdmpn outp loopb outp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u
XMdmpp outp loopd outp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u
XMdmnn outn loopb outn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u
XMdmnp outn loopd outn vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u

* WIRE LOADS
Cw_loopb loopb vss 5f
Cw_loopd loopd vss 5f
Cw_outp outp vss 20f
Cw_outn outn vss 20f

.ends sample_switch
