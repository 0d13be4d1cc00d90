.subckt window_comp inp inn en strobe hi lo ib vdd vss

* CONTROL BUFFERS
XMenb1n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMenb1p enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMend1n end enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMend1p end enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMstb1n strobeb strobe vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMstb1p strobeb strobe vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMstd1n strobed strobeb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMstd1p strobed strobeb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
* latch clock, low to evaluate: nand of strobe and en
XMclk1n clkb strobed clkm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMclk2n clkm end vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMclk1p clkb strobed vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMclk2p clkb end vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* BIAS
* 2u/1u fingers at 2 uA each, every leg has its own enable switch of the same density so the drops cancel
XMbsw ibs enb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5 as=2.03p ad=2.03p ps=16.03u pd=16.03u
XMbias ib ib ibs vdd sg13_lv_pmos w=10u l=1u ng=5 as=2.03p ad=2.03p ps=16.03u pd=16.03u
* keeper: holds ibs at vdd while the comparator is off. With ibs floating between two off devices, the DC
* solution failed at ss_1v08_m40. The diode then keeps its 10 uA, so the mirrors need no wake time.
XMkeep ibs end vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* LADDER
* 12 uA into one Rf unit shifts each input by 15 mV
XMlusw lus enb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.32p ad=2.32p ps=18.32u pd=18.32u
XMlu innsh ib lus vdd sg13_lv_pmos w=12u l=1u ng=6 as=2.32p ad=2.32p ps=18.32u pd=18.32u
XRlu innsh inn vss rppd w=2u l=9.4u b=0
XMllsw lls enb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.32p ad=2.32p ps=18.32u pd=18.32u
XMll inpsh ib lls vdd sg13_lv_pmos w=12u l=1u ng=6 as=2.32p ad=2.32p ps=18.32u pd=18.32u
XRll inpsh inp vss rppd w=2u l=9.4u b=0

* UPPER SLICE
* preamp tail
XMtusw tus enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 as=3.48p ad=3.48p ps=27.48u pd=27.48u
XMtu tailu ib tus vdd sg13_lv_pmos w=20u l=1u ng=10 as=3.48p ad=3.48p ps=27.48u pd=27.48u
* preamp pair
XMpua pau inp tailu vdd sg13_lv_pmos w=40u l=1u ng=4 as=8.7p ad=8.7p ps=61.74u pd=61.74u
XMpub pbu innsh tailu vdd sg13_lv_pmos w=40u l=1u ng=4 as=8.7p ad=8.7p ps=61.74u pd=61.74u
* preamp loads
XRpua pau vss vss rppd w=0.5u l=75u b=0
XRpub pbu vss vss rppd w=0.5u l=75u b=0
* latch
XMlut ltu clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMlua xau pau ltu vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMlub xbu pbu ltu vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMlupa oau obu xau vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMlupb obu oau xbu vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMluna oau obu vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMlunb obu oau vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* latch reset
XMruoa oau clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMruob obu clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMruxa xau clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMruxb xbu clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* output buffers, one on each latch node to keep the load balanced
XMoua1n oabu oau vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMoua1p oabu oau vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMoub1n obbu obu vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMoub1p obbu obu vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMoua2n hi oabu vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMoua2p hi oabu vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u

* LOWER SLICE
* preamp tail
XMtlsw tls enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 as=3.48p ad=3.48p ps=27.48u pd=27.48u
XMtl taill ib tls vdd sg13_lv_pmos w=20u l=1u ng=10 as=3.48p ad=3.48p ps=27.48u pd=27.48u
* preamp pair
XMpla pal inn taill vdd sg13_lv_pmos w=40u l=1u ng=4 as=8.7p ad=8.7p ps=61.74u pd=61.74u
XMplb pbl inpsh taill vdd sg13_lv_pmos w=40u l=1u ng=4 as=8.7p ad=8.7p ps=61.74u pd=61.74u
* preamp loads
XRpla pal vss vss rppd w=0.5u l=75u b=0
XRplb pbl vss vss rppd w=0.5u l=75u b=0
* latch
XMllt ltl clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMlla xal pal ltl vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMllb xbl pbl ltl vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMllpa oal obl xal vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMllpb obl oal xbl vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMllna oal obl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMllnb obl oal vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* latch reset
XMrloa oal clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMrlob obl clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMrlxa xal clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMrlxb xbl clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* output buffers, one on each latch node to keep the load balanced
XMola1n oabl oal vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMola1p oabl oal vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMolb1n obbl obl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMolb1p obbl obl vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMola2n lo oabl vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMola2p lo oabl vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u

* WIRE LOADS
Cw_clkb clkb vss 20f
Cw_innsh innsh vss 10f
Cw_inpsh inpsh vss 10f
Cw_tailu tailu vss 10f
Cw_taill taill vss 10f
Cw_pau pau vss 10f
Cw_pbu pbu vss 10f
Cw_pal pal vss 10f
Cw_pbl pbl vss 10f
Cw_oau oau vss 10f
Cw_obu obu vss 10f
Cw_oal oal vss 10f
Cw_obl obl vss 10f
Cw_hi hi vss 20f
Cw_lo lo vss 20f

.ends window_comp
