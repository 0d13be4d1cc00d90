.subckt bias ibias vcm ib_tia ib_int ib_gm ib_cmp vdd vss

* REFERENCE DIODE
* 10 uA from the bench, long devices so the five mirrors match within a few percent
xmref ibias ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
Cw_ibias ibias vss 20f

* CELL SINKS
* one 10 uA sink per leaf ib pin, same size as the diode
xmtia ib_tia ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmint ib_int ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmgm ib_gm ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmcmp ib_cmp ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* VCM REFERENCE
* vcm = vdd - 10 uA * 18 kOhm - |Vgs| of a PMOS at the input pairs' density. Each PMOS-input stage then keeps
* about 0.2 V across its tail at every corner, where a plain I*R would lose it at ss, 1.08 V and -40 C.
xmvcm vcm ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* margin resistor: 18 kOhm of rppd, 70 squares
xrm vdd vtop vss rppd w=1u l=70u b=0
* replica PMOS diode: 10 uA in 10/1 um
xmrep vtop vcm vcm vdd sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
* vcm filter: 2 pF of MIM against supply and mirror noise on the common-mode reference
xcvcm vcm vss cap_cmim w=36u l=36u
Cw_vcm vcm vss 50f

.ends bias
