.subckt tia_opamp inp inn outp outn vcm ib vdd vss

* BIAS
* reference diode, 10 uA from the bias block
XMB ib ib vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u

* INPUT STAGE
* tail 120 uA, 12x the reference
XMT tail ib vdd vdd sg13_lv_pmos w=120u l=1u ng=12 as=20.3p ad=20.3p ps=144u pd=144u
* input pair: gm/ID about 20 at 60 uA for 5 nV/rtHz, 60 um^2 each for offset; bulk on tail for headroom
XM1 x1p inp tail tail sg13_lv_pmos w=160u l=0.8u ng=16 as=26.1p ad=26.1p ps=185u pd=185u
XM2 x1n inn tail tail sg13_lv_pmos w=160u l=0.8u ng=16 as=26.1p ad=26.1p ps=185u pd=185u
* loads: long and narrow (gm/ID about 8) to keep their noise and offset small, 26/2 um per side in two parts
* fast part on ncm itself: 4/26 of the CM loop gain above 650 kHz, and little gate load on ncm
XM3F x1p ncm vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u
XM4F x1n ncm vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u
* slow part on ncm through a 100 kHz low-pass
* A part biased from a fixed mirror instead would stay on with the outputs at vdd and latch the amplifier there.
XM3S x1p ncm_slow vss vss sg13_lv_nmos w=22u l=2u ng=11 as=3.77p ad=3.77p ps=29.8u pd=29.8u
XM4S x1n ncm_slow vss vss sg13_lv_nmos w=22u l=2u ng=11 as=3.77p ad=3.77p ps=29.8u pd=29.8u
* 620 kOhm (2340 squares) and 2 pF, no DC current
XRS ncm ncm_slow vss rppd w=0.5u l=1170u b=0
XCS ncm_slow vss cap_cmim w=36u l=36u

* OUTPUT STAGE
* common source, 150 uA, moderate inversion for gm2 against the feedback network load
XM5 outp x1p vss vss sg13_lv_nmos w=30u l=0.5u ng=6 as=5.8p ad=5.8p ps=42.3u pd=42.3u
XM6 outn x1n vss vss sg13_lv_nmos w=30u l=0.5u ng=6 as=5.8p ad=5.8p ps=42.3u pd=42.3u
* current-source loads, 15x the reference
XM7 outp ib vdd vdd sg13_lv_pmos w=150u l=1u ng=15 as=24.6p ad=24.6p ps=175u pd=175u
XM8 outn ib vdd vdd sg13_lv_pmos w=150u l=1u ng=15 as=24.6p ad=24.6p ps=175u pd=175u

* MILLER COMPENSATION
XRZP x1p zp vss rppd w=1u l=3.8u b=0
XRZN x1n zn vss rppd w=1u l=3.8u b=0
XCCP1 zp outp cap_cmim w=20u l=20u
XCCP2 zp outp cap_cmim w=20u l=20u
XCCN1 zn outn cap_cmim w=20u l=20u
XCCN2 zn outn cap_cmim w=20u l=20u

* COMMON-MODE FEEDBACK
* output average, 60 kOhm each side, with a capacitive path for speed
XRSP outp cms vss rppd w=0.5u l=113u b=0
XRSN outn cms vss rppd w=0.5u l=113u b=0
XCSP outp cms cap_cmim w=7.5u l=7.5u
XCSN outn cms cap_cmim w=7.5u l=7.5u
* two 10 uA tails joined by a resistor: the degeneration lowers the CM loop gain without a DC drop
XM9 sa ib vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u
XM10 sb ib vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u
XRDEG sa sb vss rppd w=0.5u l=38u b=0
* sense side feeds the load diode (1:6.5), reference side injects into the first-stage outputs
* The injection keeps the first stage out of the latched state where the outputs and inputs sit at vdd.
XM11 ncm cms sa sa sg13_lv_pmos w=20u l=1u ng=2 as=5.8p ad=5.8p ps=41.2u pd=41.2u
XM12 x1p vcm sb sb sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u
XM13 x1n vcm sb sb sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u
XM14 ncm ncm vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u

.ends
