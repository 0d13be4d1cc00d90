.subckt int_opamp inp inn outp outn vcm ib en rst vdd vss

* CONTROL
* tie = !en | rst: the inputs and outputs are held at vcm in hold and through the preset
xmeb1n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmeb1p enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmed1n end enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmed1p end enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmrb1n rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmrb1p rstb rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmtnd1 tie end tnd vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmtnd2 tnd rstb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmtpu1 tie end vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmtpu2 tie rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmtbn tieb tie vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmtbp tieb tie vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u

* BIAS
* The 10 uA sink passes a switch into the reference diode. Powered down, the switch opens, so the sink draws
* nothing, and pb is pulled to vdd to turn every PMOS source off.
xmbsw ib end pb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmb pb pb vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmbup pb end vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* INPUT STAGE
* tail 20 uA
xmt tail pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=4.35p ad=4.35p ps=28.7u pd=28.7u
* Input pair, weak inversion. The op-amp's own offset, mostly from the loads, reaches the held output only as
* (1 - 2*Rf*Gm) of it, because the summing plates of C_H return to vcm in hold.
xm1 x1p inp tail tail sg13_lv_pmos w=40u l=2u ng=4 as=8.7p ad=8.7p ps=61.7u pd=61.7u
xm2 x1n inn tail tail sg13_lv_pmos w=40u l=2u ng=4 as=8.7p ad=8.7p ps=61.7u pd=61.7u
* Loads, set by the CMFB. W/L = 4 keeps Vdsat near 0.18 V at ff_1v32_85, where x1p sits only 0.24 V up.
xm3 x1p ncm vss vss sg13_lv_nmos w=16u l=4u ng=2 as=4.64p ad=2.32p ps=17.16u pd=8.58u
xm4 x1n ncm vss vss sg13_lv_nmos w=16u l=4u ng=2 as=4.64p ad=2.32p ps=17.16u pd=8.58u

* OUTPUT STAGE
* 40 uA common source. Short for the halo's higher Vt, which lifts x1p for the loads at ff, with a Vdsat near
* 0.15 V so the low output keeps 75 mV of margin at ss_1v08_85.
xm5 outp x1p fp vss sg13_lv_nmos w=16.8u l=0.35u ng=4 as=3.654p ad=2.436p ps=14.34u pd=9.56u
xm6 outn x1n fn vss sg13_lv_nmos w=16.8u l=0.35u ng=4 as=3.654p ad=2.436p ps=14.34u pd=9.56u
xm7 outp pb vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=8.7p ad=8.7p ps=61.7u pd=61.7u
xm8 outn pb vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=8.7p ad=8.7p ps=61.7u pd=61.7u
* Enable footers. Stacked under the off output devices, they cut the hold leakage into vcm from 336 nA to
* about 1 nA at ff_1v32_85.
xmftp fp end vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.16p ad=0.87p ps=12.9u pd=8.58u
xmftn fn end vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.16p ad=0.87p ps=12.9u pd=8.58u

* MILLER COMPENSATION
* 2 pF with a nulling resistor near 1/gm5
xrzp x1p zp vss rppd w=1u l=10u b=0
xrzn x1n zn vss rppd w=1u l=10u b=0
xccp zp outp cap_cmim w=36.5u l=36.5u
xccn zn outn cap_cmim w=36.5u l=36.5u

* COMMON-MODE FEEDBACK
* resistive average of the outputs, 150 kOhm each side, with a capacitive path for speed
xrsp outp cms vss rppd w=0.5u l=280u b=0
xrsn outn cms vss rppd w=0.5u l=280u b=0
xcsp outp cms cap_cmim w=10u l=10u
xcsn outn cms cap_cmim w=10u l=10u
* Error pair, 10 uA, in its own well so that its tail keeps 50 mV at ff. The sense side feeds the load diode. A
* rising output lowers the load current and x1p rises. The reference device is 5% wider, which cancels the
* output common-mode error of the diode mirror (loads and diode at different Vds) to within 3 mV at every corner.
xmtc sc pb vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmcs ncm cms sc sc sg13_lv_pmos w=8u l=1u ng=2 as=1.74p ad=1.74p ps=12.9u pd=12.9u
xmcr cr vcm sc sc sg13_lv_pmos w=8.4u l=1u ng=2 as=1.83p ad=1.83p ps=13.3u pd=13.3u
* load diode at 5 uA sets 10 uA per load (1:2), one finger of the loads' width
xmd ncm ncm vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xmdr cr cr vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* POWER-DOWN
* Powered down, the footers turn the output devices off and the CMFB mirror is pulled low.
xmoffc ncm enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* TIES
* The inputs are the summing nodes, the plates of C_H away from the held gates. Tied to vcm, they reference the
* held correction to vcm. The tie's thermal noise reaches the gm gates through C_H, so it is a wide transmission
* gate, whose low on-resistance keeps that noise small at the input. The output ties keep the open sample switches
* within a few tens of mV and hold the powered op-amp near vcm through the preset, against its 40 uA of output
* current.
xmtiipn inp tie vcm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.16p ad=0.87p ps=12.9u pd=8.58u
xmtiipp inp tieb vcm vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.16p ad=0.87p ps=12.9u pd=8.58u
xmtiinn inn tie vcm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.16p ad=0.87p ps=12.9u pd=8.58u
xmtiinp inn tieb vcm vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.16p ad=0.87p ps=12.9u pd=8.58u
xmtiop outp tie vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmtion outn tie vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* WIRE LOAD
Cw_x1p x1p vss 10f
Cw_x1n x1n vss 10f
Cw_outp outp vss 20f
Cw_outn outn vss 20f
Cw_tail tail vss 10f
Cw_pb pb vss 20f
Cw_ncm ncm vss 5f
Cw_tie tie vss 5f
Cw_tieb tieb vss 5f
Cw_fp fp vss 5f
Cw_fn fn vss 5f

.ends int_opamp
