.subckt por vldo pd ib rst_n vss
* BIAS
Xpb ib ib vldo vldo sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.7u ps=8.7u ; takes ib_por, 50 nA
Xptail s ib vldo vldo sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.7u ps=8.7u ; 1:1 tail
Xpload okb ib vldo vldo sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; 13 nA load
Xpchg chg ib vldo vldo sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; 13 nA into the delay

* DIVIDER WITH HYSTERESIS
* Release near 0.95 V. Once released, xphys shorts xrtop and the trip falls to about 0.90 V.
Xrtop vldo tap2 vss rhigh w=0.5u l=197u ; 0.58 Mohm
Xrmid tap2 tap vss rhigh w=0.5u l=1708u ; 5.1 Mohm
Xrbot tap vss vss rhigh w=0.5u l=2009u ; 5.9 Mohm, 95 nA at 1.1 V
Xphys tap2 okb vldo vldo sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; switch

* THRESHOLD COMPARATOR
* The pair trips where tap equals Vsg(hv) - Vsg(lv), the same threshold difference as in the reference.
Xmhv det vss s s sg13_hv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.7u ps=8.7u ; 23 nA per square
Xmlv dl tap s s sg13_lv_pmos w=32u l=1u ng=4 ad=10.9p as=10.9p pd=65u ps=65u ; 0.09 nA per square
Xnd dl dl vss vss sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.7u ps=4.7u ; hv keeps mlv drain near 0.45 V
Xno det dl vss vss sg13_hv_nmos w=32u l=2u ng=16 ad=5.44p as=5.44p pd=40u ps=40u ; 16 x mnd, same finger width

* SECOND STAGE
Xns okb det vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; overpowers the 13 nA load on okb

* DELAY
* 13 nA charges xcd and the trigger's gates, about 80 fF together.
Xpsw dly okb chg vldo sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; switch
Xndis dly okb vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; fast discharge
Xcd dly vss cap_cmim w=5.8u l=5.8u ; 50 fF

* SCHMITT TRIGGER AND DRIVER
* sp1, sp3, sn1 and sn3 are 4 um long to hold down the crowbar current while dly crosses the
* thresholds slowly. With 0.5 um devices that current pulls VLDO down by about 4% just before RST_N rises.
Xsp1 pm dly vldo vldo sg13_lv_pmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.7u ps=1.7u ; 4u long so the trigger draws little crowbar current from VLDO
Xsp2 sout dly pm vldo sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.7u ps=1.7u ; inner device of the trigger
Xsp3 vss sout pm vldo sg13_lv_pmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.7u ps=1.7u ; feedback device, 4u long as xsp1
Xsn2 sout dly nm vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.7u ps=1.7u ; inner device of the trigger
Xsn1 nm dly vss vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.7u ps=1.7u ; 4u long as xsp1
Xsn3 vldo sout nm vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.7u ps=1.7u ; feedback device, 4u long as xsp1
Xdp rst_n sout vldo vldo sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u ; drives inv_1 and 20 fF
Xdn rst_n sout vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; pulls RST_N down against one inv_1 and 20 fF

* POWER-DOWN PULL-DOWNS
Xpdd dly pd vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; empties the delay node in power-down
Xpdr rst_n pd vss vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.7u ps=4.7u ; wins over xdp within ns

Cw_tap tap vss 3f
Cw_tap2 tap2 vss 3f
Cw_det det vss 3f
Cw_dl dl vss 2f
Cw_okb okb vss 3f
Cw_dly dly vss 3f
Cw_s s vss 3f
Cw_sout sout vss 3f
Cw_pm pm vss 2f
Cw_nm nm vss 2f
.ends por
