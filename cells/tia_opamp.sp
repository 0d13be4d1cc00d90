.subckt tia_opamp inp inn outp outn vcm ib hb nc vdd vss

* BIAS
* reference diode, 10 uA from the bias block
XMB ib ib vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* INPUT STAGE
* tail 200 uA, 20x the reference, for the pair's noise
XMT tail ib vdd vdd sg13_lv_pmos w=200u l=1u ng=20 as=31.9p ad=31.9p ps=226.4u pd=226.4u
* input pair: gm/ID about 18 at 100 uA
XM1 x1p inp tail tail sg13_lv_pmos w=400u l=1.2u ng=32 as=61.62p ad=61.62p ps=434.9u pd=434.9u
XM2 x1n inn tail tail sg13_lv_pmos w=400u l=1.2u ng=32 as=61.62p ad=61.62p ps=434.9u pd=434.9u
* Loads, 2 um like the output devices, so that the output current is a fixed multiple of the tail's. Half of each
* load is self-biased from the first stage's common mode and half is driven by the CMFB.
XM3 x1p x1cm vss vss sg13_lv_nmos w=13.2u l=2u ng=4 as=2.9p ad=2.9p ps=21.6u pd=21.6u
XM4 x1n x1cm vss vss sg13_lv_nmos w=13.2u l=2u ng=4 as=2.9p ad=2.9p ps=21.6u pd=21.6u
XM3C x1p na vss vss sg13_lv_nmos w=13.2u l=2u ng=4 as=2.9p ad=2.9p ps=21.6u pd=21.6u
XM4C x1n na vss vss sg13_lv_nmos w=13.2u l=2u ng=4 as=2.9p ad=2.9p ps=21.6u pd=21.6u
* common-mode sense of the self-biased part, 1.6 MOhm each side, bypassed above about 660 kHz
XRCP x1p x1cm vss rppd w=0.5u l=3040u b=0
XRCN x1n x1cm vss rppd w=0.5u l=3040u b=0
XCBP x1p x1cm cap_cmim w=10u l=10u
XCBN x1n x1cm cap_cmim w=10u l=10u
* 5 pF from the sense node to a replica of its own level holds the self-biased loads' gates still above about
* 40 kHz, so the common-mode swing that x1 needs against supply ripple does not pass through the loads' gm, whose
* mismatch turned it differential. The replica, 4 uA into a 1.2/2 um diode, sits within 4 mV of x1cm at the three
* corners and starts with the supply, so the slow sense node starts near its level.
XCXP x1cm lrep cap_cmim w=40u l=40u
XCXN x1cm lrep cap_cmim w=40u l=40u
XMRP lrep ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMRN lrep lrep vss vss sg13_lv_nmos w=1.2u l=2u ng=1 as=0.35p ad=0.35p ps=2.98u pd=2.98u
* cross-coupled pair, 2.5% of the load width: it cancels about half of the first stage's output conductance for
* about 5 dB, and stays about 2x from latching
XMXP x1p x1n vss vss sg13_lv_nmos w=0.65u l=2u ng=1 as=0.19p ad=0.19p ps=1.88u pd=1.88u
XMXN x1n x1p vss vss sg13_lv_nmos w=0.65u l=2u ng=1 as=0.19p ad=0.19p ps=1.88u pd=1.88u
* 4 uA into each side lifts x1, and so the output devices, while the pair is cut off at power-up
XMIP x1p ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMIN x1n ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* HIGH BIAS
* hb doubles the tail for the wide modes and adds self-biased load for the extra 100 uA a side, so x1 and the
* output current stay put
XMHI hbn hb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHP hbn hb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT2 tail ibh vdd vdd sg13_lv_pmos w=200u l=1u ng=20 as=31.9p ad=31.9p ps=226.4u pd=226.4u
XMSA ibh hb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSB ibh hbn ib vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM3H x1p lbh vss vss sg13_lv_nmos w=27u l=2u ng=4 as=5.9p ad=5.9p ps=40.6u pd=40.6u
XM4H x1n lbh vss vss sg13_lv_nmos w=27u l=2u ng=4 as=5.9p ad=5.9p ps=40.6u pd=40.6u
XMSC lbh hbn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSD lbh hb x1cm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* OUTPUT STAGE
* NMOS at the loads' length, so their current is a fixed multiple of the tail's, about 200 uA at tt
XM5 outp x1p vss vss sg13_lv_nmos w=54u l=2u ng=18 as=7.6p ad=7.6p ps=60.3u pd=60.3u
XM6 outn x1n vss vss sg13_lv_nmos w=54u l=2u ng=18 as=7.6p ad=7.6p ps=60.3u pd=60.3u
* Class AB: half of each PMOS follows x1 through a capacitive shift, half takes pcm directly, so the CMFB reaches
* the output at once and half the PMOS gate sees the supply through pcm
XM7 outp pgp vdd vdd sg13_lv_pmos w=36u l=0.5u ng=4 as=6.5p ad=6.5p ps=46.9u pd=46.9u
XM8 outn pgn vdd vdd sg13_lv_pmos w=36u l=0.5u ng=4 as=6.5p ad=6.5p ps=46.9u pd=46.9u
XM7B outp pcm vdd vdd sg13_lv_pmos w=36u l=0.5u ng=4 as=6.5p ad=6.5p ps=46.9u pd=46.9u
XM8B outn pcm vdd vdd sg13_lv_pmos w=36u l=0.5u ng=4 as=6.5p ad=6.5p ps=46.9u pd=46.9u
* level shift: 4.8 pF and 0.8 MOhm, corner near 40 kHz with the PMOS gate. 1.6 MOhm held the PMOS gates off
* their level for about 8 us after power-up, and the output common mode with them.
XCSP1 x1p pgp cap_cmim w=40u l=40u
XCSP2 x1p pgp cap_cmim w=40u l=40u
XCSN1 x1n pgn cap_cmim w=40u l=40u
XCSN2 x1n pgn cap_cmim w=40u l=40u
XRBP pcm pgp vss rppd w=0.5u l=1520u b=0
XRBN pcm pgn vss rppd w=0.5u l=1520u b=0

* MILLER COMPENSATION
* 3.1 pF with about 1 kOhm, whose zero takes the output pole, in every mode. The less Miller capacitance, the more
* gain the op-amp keeps at 10 MHz, where the out-of-band tones' error voltage across the input pair makes the IM3.
XRZP x1p zp vss rppd w=1u l=3.8u b=0
XRZN x1n zn vss rppd w=1u l=3.8u b=0
XCCP1 zp outp cap_cmim w=32u l=32u
XCCP2 zp outp cap_cmim w=32u l=32u
XCCN1 zn outn cap_cmim w=32u l=32u
XCCN2 zn outn cap_cmim w=32u l=32u
* nc adds 1.5 pF for the narrow modes, 4.6 pF in all, for 45 deg with 42 pF of Cf at a feedback factor near 0.9.
* The switch sits at the output, where its source is at VCM, and 10/0.13 um gives 240 to 340 Ohm over the three
* corners; at x1, near mid-supply, it would barely turn on. Off, a small switch ties the section's plates
* together, so it holds no charge and loads nothing.
XMNCI ncn nc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNCP ncn nc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCCP3 zp zcp cap_cmim w=32u l=32u
XCCN3 zn zcn cap_cmim w=32u l=32u
XMCP zcp nc outp vss sg13_lv_nmos w=10u l=0.13u ng=2 as=1.9p ad=1.9p ps=12.76u pd=12.76u
XMCN zcn nc outn vss sg13_lv_nmos w=10u l=0.13u ng=2 as=1.9p ad=1.9p ps=12.76u pd=12.76u
XMOP zcp ncn zp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON zcn ncn zn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* COMMON-MODE FEEDBACK
* output average, 200 kOhm each side; the 0.5 pF across each keeps the sense flat against the error pair's gate
XRSP outp cms vss rppd w=0.5u l=376u b=0
XRSN outn cms vss rppd w=0.5u l=376u b=0
XCSP outp cms cap_cmim w=18u l=18u
XCSN outn cms cap_cmim w=18u l=18u
* Error pair on 20 uA, twice the current that the diode on na needs for the loads' CMFB half and pcm, so it
* balances with the output at vcm. na drives the loads' CMFB half and, through pcm, the PMOS bias. The reference
* reaches the pair through 350 kOhm and 7 pF, a 65 kHz low-pass, because vcm follows the supply and the output
* common mode would follow its ripple; 500 kOhm held the power-up settling near its 20 us limit. Each is two
* halves, drawn one each side of the axis.
XM9 sa ib vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=4.35p ad=4.35p ps=31.74u pd=31.74u
XM11 na cms sa sa sg13_lv_pmos w=40u l=1u ng=4 as=8.7p ad=8.7p ps=61.74u pd=61.74u
XM12 nb vcmf sa sa sg13_lv_pmos w=40u l=1u ng=4 as=8.7p ad=8.7p ps=61.74u pd=61.74u
XRFVP vcm vcmf vss rppd w=0.5u l=1330u b=0
XRFVN vcm vcmf vss rppd w=0.5u l=1330u b=0
XCFVP vcmf vss cap_cmim w=48u l=48u
XCFVN vcmf vss cap_cmim w=48u l=48u
XMN1 na na vss vss sg13_lv_nmos w=2.8u l=2u ng=1 as=0.81p ad=0.81p ps=6.18u pd=6.18u
XMN3 nb nb vss vss sg13_lv_nmos w=2.8u l=2u ng=1 as=0.81p ad=0.81p ps=6.18u pd=6.18u
* PMOS bias: about 18 uA from na into a fifth of each half of an output PMOS
XMPN pcm na vss vss sg13_lv_nmos w=5u l=2u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMPD pcm pcm vdd vdd sg13_lv_pmos w=7.2u l=0.5u ng=1 as=2.1p ad=2.1p ps=15.6u pd=15.6u

.ends
