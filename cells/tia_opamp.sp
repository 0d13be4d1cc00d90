.subckt tia_opamp inp inn outp outn vcm ib hb vdd vss

* BIAS
* reference diode, 10 uA from the bias block
XMB ib ib vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* INPUT STAGE
* tail 200 uA, 20x the reference, for the pair's noise
XMT tail ib vdd vdd sg13_lv_pmos w=200u l=1u ng=20 as=31.9p ad=31.9p ps=226.4u pd=226.4u
* input pair: gm/ID about 18 at 100 uA
XM1 x1p inp tail tail sg13_lv_pmos w=400u l=1.2u ng=32 as=61.62p ad=61.62p ps=434.9u pd=434.9u
XM2 x1n inn tail tail sg13_lv_pmos w=400u l=1.2u ng=32 as=61.62p ad=61.62p ps=434.9u pd=434.9u
* Loads, 2 um like the output devices, so that the output current is a fixed multiple of the tail's. About 64% of
* each load is self-biased from the first stage's common mode and 36% is driven by the CMFB.
XM3 x1p x1cm vss vss sg13_lv_nmos w=17u l=2u ng=4 as=3.7p ad=3.7p ps=27.3u pd=27.3u
XM4 x1n x1cm vss vss sg13_lv_nmos w=17u l=2u ng=4 as=3.7p ad=3.7p ps=27.3u pd=27.3u
XM3C x1p na vss vss sg13_lv_nmos w=9.6u l=2u ng=2 as=2.1p ad=2.1p ps=15.6u pd=15.6u
XM4C x1n na vss vss sg13_lv_nmos w=9.6u l=2u ng=2 as=2.1p ad=2.1p ps=15.6u pd=15.6u
* common-mode sense of the self-biased part, 1.6 MOhm each side, bypassed above about 170 kHz
XRCP x1p x1cm vss rppd w=0.5u l=3040u b=0
XRCN x1n x1cm vss rppd w=0.5u l=3040u b=0
XCBP x1p x1cm cap_cmim w=20u l=20u
XCBN x1n x1cm cap_cmim w=20u l=20u
* cross-coupled pair, about 2% of the load width, for a few dB of first-stage gain
XMXP x1p x1n vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMXN x1n x1p vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 4 uA into each side lifts x1, and so the output devices, while the pair is cut off at power-up
XMIP x1p ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMIN x1n ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* HIGH BIAS
* hb doubles the tail for the wide modes and adds as much self-biased load, so x1 and the output current stay put
XMHI hbn hb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHP hbn hb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT2 tail ibh vdd vdd sg13_lv_pmos w=200u l=1u ng=20 as=31.9p ad=31.9p ps=226.4u pd=226.4u
XMSA ibh hb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSB ibh hbn ib vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM3H x1p lbh vss vss sg13_lv_nmos w=17u l=2u ng=4 as=3.7p ad=3.7p ps=27.3u pd=27.3u
XM4H x1n lbh vss vss sg13_lv_nmos w=17u l=2u ng=4 as=3.7p ad=3.7p ps=27.3u pd=27.3u
XMSC lbh hbn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSD lbh hb x1cm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* OUTPUT STAGE
* NMOS at the loads' length and 3.1x their width: about 190 uA at tt, set by the tail through the loads
XM5 outp x1p vss vss sg13_lv_nmos w=54u l=2u ng=18 as=7.6p ad=7.6p ps=60.3u pd=60.3u
XM6 outn x1n vss vss sg13_lv_nmos w=54u l=2u ng=18 as=7.6p ad=7.6p ps=60.3u pd=60.3u
* Class AB: three quarters of the PMOS follow x1 through a capacitive shift, one quarter takes pcm directly, so the
* CMFB reaches the output and the supply ripple meets a PMOS gate tied to vdd through pcm
XM7 outp pgp vdd vdd sg13_lv_pmos w=54u l=0.5u ng=6 as=9.8p ad=9.8p ps=70.3u pd=70.3u
XM8 outn pgn vdd vdd sg13_lv_pmos w=54u l=0.5u ng=6 as=9.8p ad=9.8p ps=70.3u pd=70.3u
XM7B outp pcm vdd vdd sg13_lv_pmos w=18u l=0.5u ng=2 as=3.3p ad=3.3p ps=23.4u pd=23.4u
XM8B outn pcm vdd vdd sg13_lv_pmos w=18u l=0.5u ng=2 as=3.3p ad=3.3p ps=23.4u pd=23.4u
* level shift: 4.8 pF and 1.6 MOhm, corner near 19 kHz with the PMOS gate
XCSP1 x1p pgp cap_cmim w=40u l=40u
XCSP2 x1p pgp cap_cmim w=40u l=40u
XCSN1 x1n pgn cap_cmim w=40u l=40u
XCSN2 x1n pgn cap_cmim w=40u l=40u
XRBP pcm pgp vss rppd w=0.5u l=3040u b=0
XRBN pcm pgn vss rppd w=0.5u l=3040u b=0

* MILLER COMPENSATION
* 3.8 pF with about 580 Ohm, for 45 deg at unity feedback with 42 pF of Cf
XRZP x1p zp vss rppd w=1u l=2.2u b=0
XRZN x1n zn vss rppd w=1u l=2.2u b=0
XCCP1 zp outp cap_cmim w=29u l=29u
XCCP2 zp outp cap_cmim w=29u l=29u
XCCP3 zp outp cap_cmim w=29u l=29u
XCCN1 zn outn cap_cmim w=29u l=29u
XCCN2 zn outn cap_cmim w=29u l=29u
XCCN3 zn outn cap_cmim w=29u l=29u

* COMMON-MODE FEEDBACK
* output average, 200 kOhm each side; the 0.5 pF across each keeps the sense flat against the error pair's gate
XRSP outp cms vss rppd w=0.5u l=376u b=0
XRSN outn cms vss rppd w=0.5u l=376u b=0
XCSP outp cms cap_cmim w=18u l=18u
XCSN outn cms cap_cmim w=18u l=18u
* error pair on 22 uA; na drives the loads' CMFB part and, through pcm, the PMOS bias
XM9 sa ib vdd vdd sg13_lv_pmos w=22u l=1u ng=4 as=4.35p ad=4.35p ps=31.74u pd=31.74u
XM11 na cms sa sa sg13_lv_pmos w=40u l=1u ng=4 as=8.7p ad=8.7p ps=61.74u pd=61.74u
XM12 nb vcm sa sa sg13_lv_pmos w=40u l=1u ng=4 as=8.7p ad=8.7p ps=61.74u pd=61.74u
XMN1 na na vss vss sg13_lv_nmos w=2.8u l=2u ng=1 as=0.81p ad=0.81p ps=6.18u pd=6.18u
XMN3 nb nb vss vss sg13_lv_nmos w=2.8u l=2u ng=1 as=0.81p ad=0.81p ps=6.18u pd=6.18u
* PMOS bias: about 20 uA from na into a tenth of an output PMOS
XMPN pcm na vss vss sg13_lv_nmos w=5u l=2u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMPD pcm pcm vdd vdd sg13_lv_pmos w=7.2u l=0.5u ng=1 as=2.1p ad=2.1p ps=15.6u pd=15.6u

.ends
