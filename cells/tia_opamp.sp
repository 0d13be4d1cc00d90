.subckt tia_opamp inp inn outp outn vcm ib vdd vss

* BIAS
* reference diode, 10 uA from the bias block
XMB ib ib vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* INPUT STAGE
* tail 200 uA, 20x the reference, for the pair's noise
XMT tail ib vdd vdd sg13_lv_pmos w=200u l=1u ng=20 as=31.9p ad=31.9p ps=226.4u pd=226.4u
* input pair: gm/ID about 18 at 100 uA; 1.2 um for gm/gds near 200, so the loads set the first-stage gain
XM1 x1p inp tail tail sg13_lv_pmos w=400u l=1.2u ng=32 as=61.62p ad=61.62p ps=434.9u pd=434.9u
XM2 x1n inn tail tail sg13_lv_pmos w=400u l=1.2u ng=32 as=61.62p ad=61.62p ps=434.9u pd=434.9u
* loads: gm/ID about 9 for low noise, 3 um for gm/gds about 35
XM3 x1p x1cm vss vss sg13_lv_nmos w=40u l=3u ng=4 as=8.7p ad=8.7p ps=61.74u pd=61.74u
XM4 x1n x1cm vss vss sg13_lv_nmos w=40u l=3u ng=4 as=8.7p ad=8.7p ps=61.74u pd=61.74u

* FIRST-STAGE COMMON MODE
* The loads' gates sit at the average of x1p and x1n, so the stage sets its own common mode and the output CMFB
* closes around the second stage alone. 1.6 MOhm keeps the sense off the differential gain, and the bypass caps
* keep the loads following x1 above the sense corner, which would otherwise peak the common mode near 2.5 MHz.
XRCP x1p x1cm vss rppd w=0.5u l=3040u b=0
XRCN x1n x1cm vss rppd w=0.5u l=3040u b=0
XCBP x1p x1cm cap_cmim w=20u l=20u
XCBN x1n x1cm cap_cmim w=20u l=20u
* Cross-coupled pair, about 0.75% of the load width. It cancels 32% to 44% of the first stage's output
* conductance over the corners (at least 2.2x from latching) for about 4 dB of gain.
XMXP x1p x1n vss vss sg13_lv_nmos w=0.75u l=3u ng=1 as=0.2175p ad=0.2175p ps=2.08u pd=2.08u
XMXN x1n x1p vss vss sg13_lv_nmos w=0.75u l=3u ng=1 as=0.2175p ad=0.2175p ps=2.08u pd=2.08u
* 4 uA into each side keeps the loads and the output stage on while the pair is cut off at power-up
XMIP x1p ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMIN x1n ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* OUTPUT STAGE
* common source, about 200 uA at the loads' Vgs, gm/ID about 10 against the 2.7 kOhm the network leaves
XM5 outp x1p vss vss sg13_lv_nmos w=45u l=1u ng=18 as=7.25p ad=7.25p ps=55.8u pd=55.8u
XM6 outn x1n vss vss sg13_lv_nmos w=45u l=1u ng=18 as=7.25p ad=7.25p ps=55.8u pd=55.8u
* PMOS loads at 5.5x the pcm diode; 0.5 um keeps the gate load on pcm small
XM7 outp pcm vdd vdd sg13_lv_pmos w=72u l=0.5u ng=8 as=13.05p ad=13.05p ps=92.9u pd=92.9u
XM8 outn pcm vdd vdd sg13_lv_pmos w=72u l=0.5u ng=8 as=13.05p ad=13.05p ps=92.9u pd=92.9u

* LOAD BIAS
* One finger of M5 at the first stage's common mode feeds pcm, and another sets the CMFB tail, so every current
* in pcm scales with the output stage's over the corners.
XM5R pcm x1cm vss vss sg13_lv_nmos w=2.5u l=1u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u
XM5Q pb x1cm vss vss sg13_lv_nmos w=2.5u l=1u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u
XMPB pb pb vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMPD pcm pcm vdd vdd sg13_lv_pmos w=14u l=0.5u ng=2 as=4.06p ad=4.06p ps=29.16u pd=29.16u

* MILLER COMPENSATION
XRZP x1p zp vss rppd w=1u l=5.7u b=0
XRZN x1n zn vss rppd w=1u l=5.7u b=0
XCCP1 zp outp cap_cmim w=20u l=20u
XCCP2 zp outp cap_cmim w=20u l=20u
XCCP3 zp outp cap_cmim w=20u l=20u
XCCN1 zn outn cap_cmim w=20u l=20u
XCCN2 zn outn cap_cmim w=20u l=20u
XCCN3 zn outn cap_cmim w=20u l=20u

* COMMON-MODE FEEDBACK
* output average, 200 kOhm each side to stay off the output load, with a capacitive path for speed
XRSP outp cms vss rppd w=0.5u l=376u b=0
XRSN outn cms vss rppd w=0.5u l=376u b=0
XCSP outp cms cap_cmim w=7.5u l=7.5u
XCSN outn cms cap_cmim w=7.5u l=7.5u
* error pair on about 22 uA from the replica, in its own well; its sense side pulls 2x its current from pcm
XM9 sa pb vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=4.35p ad=4.35p ps=31.74u pd=31.74u
XM11 na cms sa sa sg13_lv_pmos w=40u l=1u ng=4 as=8.7p ad=8.7p ps=61.74u pd=61.74u
XM12 nb vcm sa sa sg13_lv_pmos w=40u l=1u ng=4 as=8.7p ad=8.7p ps=61.74u pd=61.74u
XMN1 na na vss vss sg13_lv_nmos w=3u l=1u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMN3 nb nb vss vss sg13_lv_nmos w=3u l=1u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMN2 pcm na vss vss sg13_lv_nmos w=6u l=1u ng=2 as=1.74p ad=1.74p ps=13.16u pd=13.16u

.ends
