.subckt gm inp inn outp outn vcm ib vdd vss

* BIAS
* reference diode, 10 uA from the bias block
xmb ib ib vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* SPLIT TAILS
* 20 uA each, so either side can steer the full 15 uA range with margin
xmta sa ib vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=4.35p ad=4.35p ps=28.7u pd=28.7u
xmtb sb ib vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=4.35p ad=4.35p ps=28.7u pd=28.7u

* INPUT PAIR
* Small area and low |Vgs| keep the gate current into C_H low (leakage budget 10 pA). Each device sits in its
* own well at its source, because body effect halved gm with the bulk at vdd.
xm1 outn inp sa sa sg13_lv_pmos w=30u l=1u ng=6 as=5.1p ad=5.1p ps=37.7u pd=37.7u
xm2 outp inn sb sb sg13_lv_pmos w=30u l=1u ng=6 as=5.1p ad=5.1p ps=37.7u pd=37.7u
* degeneration between the sources: 2/gm + Rs = 10 kOhm for Gm = 100 uS
xrs sa sb vss rppd w=1u l=10u b=0

* OUTPUT SINKS
* 20 uA each at Vds = VCM, long so their noise at the virtual ground stays low
xm3 outp ncm vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xm4 outn ncm vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* COMMON-MODE FEEDBACK
* Split sense pair on the outputs against a reference device at vcm. The reference side feeds the sink diode, so
* a rising output common mode turns the sinks up.
xmtc sc ib vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=4.35p ad=4.35p ps=28.7u pd=28.7u
xmsp ds outp sc vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmsn ds outn sc vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmr ncm vcm sc vdd sg13_lv_pmos w=8u l=1u ng=2 as=1.74p ad=1.74p ps=12.9u pd=12.9u
* 10 uA diode drives the 20 uA sinks (1:2)
xmd ncm ncm vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmds ds ds vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* WIRE LOAD
Cw_sa sa vss 10f
Cw_sb sb vss 10f
Cw_ncm ncm vss 10f
Cw_outp outp vss 20f
Cw_outn outn vss 20f

.ends gm
