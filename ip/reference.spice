.subckt reference_core vrect pd vref dl pg ib_ldo ib_por ib_dem vss
* POWER-DOWN INVERTER
Xpdinvp pdb pd vrect vrect sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; logic only
Xpdinvn pdb pd vss vss sg13_hv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.7u ps=1.7u ; logic only

* CURRENT CORE
* Weak-inversion beta multiplier, I0 = n*VT*ln(8)/R, about 33 nA at tt.
Xmn1 ng ng vss vss sg13_hv_nmos w=16u l=4u ng=2 ad=2.72p as=5.44p pd=17.4u ps=33.4u ; W/L=4 keeps I0 in weak inversion, area for matching
Xmn2 pg ng nr vss sg13_hv_nmos w=128u l=4u ng=16 ad=21.8p as=21.8p pd=140u ps=140u ; 8 x mn1
Xrbm nr vss vss rhigh w=0.5u l=541u ; 1.6 Mohm sets I0
Xmp1 ng pg vrect vrect sg13_hv_pmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=8.7u ps=17.4u ; long L for output resistance
Xmp2 pg pg vrect vrect sg13_hv_pmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=8.7u ps=17.4u ; matched to mp1
Xcpg pg vrect cap_cmim w=45u l=45u ; 3 pF, pg follows rail steps within a few mV

* THRESHOLD DIFFERENCE
* VREF = Vsg(hv pmos) - Vsg(lv pmos). The lv device runs at about 1/100 of the hv current density,
* which adds just enough PTAT to cancel the CTAT of the threshold difference.
* ml's Vsg falls to about 30 mV at ff and 70 C, so ml is not diode-connected. Its drain sits a
* follower's Vsg below its gate, which keeps it saturated, and VREF then moves little with I0.
Xmp3 t pg vrect vrect sg13_hv_pmos w=32u l=4u ng=8 ad=5.44p as=6.8p pd=36u ps=42u ; 4 x mp1, about 130 nA
Xmh vss vss t t sg13_hv_pmos w=16u l=2u ng=4 ad=5.44p as=5.44p pd=32.7u ps=32.7u ; 15 nA per square
Xml dl vref t t sg13_lv_pmos w=64u l=1u ng=8 ad=21.8p as=21.8p pd=129u ps=129u ; 0.16 nA per square, 8u fingers
Xmn3 dl ng vss vss sg13_hv_nmos w=8u l=8u ad=2.72p as=2.72p pd=16.7u ps=16.7u ; sinks about 10 nA through ml
* ml's gate loads VREF with about 0.15 pF, which puts the follower's pole near the loop's crossover.
* xcdl makes dl the dominant pole.
Xcdl dl vss cap_cmim w=14u l=14u ; 0.3 pF, 65 deg over the corners and the rail range

* START-UP
* su follows pdb through xcc on a rail ramp and on power-down release, so m5 and m5p kick the core.
* The kick ends only once both ng and t are up. On a high rail ng rises within 0.1 us, and a kick
* that ended on ng alone left t to charge from the starved core for tens of us.
* xkeep leaks more than the md stack when the core is off.
Xcc pdb su cap_cmim w=8.2u l=8.2u ; 100 fF kick
Xm5 vrect su ng vss sg13_hv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; injects into ng, L=2u limits the overshoot on a 3 V rail
Xm5p pg su vss vss sg13_hv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.7u ps=1.7u ; pulls pg down with it, so mp3 charges t
Xmd su ng sx vss sg13_hv_nmos w=32u l=1u ng=4 ad=5.44p as=10.9p pd=34.7u ps=65u ; ends the kick once ng is up
Xmdt sx t vss vss sg13_hv_nmos w=32u l=1u ng=4 ad=5.44p as=10.9p pd=34.7u ps=65u ; and once t is up, same size as md
Xkeep su pdb pdb pdb sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.7u ps=8.7u ; off-state leakage only
Xmdl dl su vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; holds dl low through the kick, so VREF rises from below

* BIAS OUTPUTS
Xoldo ib_ldo ng vss vss sg13_hv_nmos w=96u l=4u ng=12 ad=16.3p as=19p pd=107u ps=120u ; 6 x I0
Xopor ib_por ng vss vss sg13_hv_nmos w=24u l=4u ng=3 ad=5.44p as=5.44p pd=33u ps=33u ; 1.5 x I0
Xodem ib_dem ng vss vss sg13_hv_nmos w=96u l=4u ng=12 ad=16.3p as=19p pd=107u ps=120u ; 6 x I0

* POWER-DOWN SWITCHES
Xsng ng pd vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; holds ng low in power-down, carries only leakage when off
Xssu su pd vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; clears the kick node in power-down
Xsref vref pd vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; grounds VREF in power-down
Xsdl dl pd vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; grounds dl in power-down
Xspg pg pdb vrect vrect sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; pulls pg to the rail in power-down

Cw_ng ng vss 5f
Cw_pg pg vss 5f
Cw_su su vss 3f
Cw_sx sx vss 2f
Cw_t t vss 3f
Cw_vref vref vss 5f
Cw_dl dl vss 5f
.ends reference_core

.subckt reference_follower vrect pg dl vref vss
* Closes the loop around ml, so VREF sits where ml carries mn3's current.
Xmp4 vref pg vrect vrect sg13_hv_pmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=8.7u ps=17.4u ; 1 x mp1, about 33 nA
Xmf vss dl vref vref sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=2.72p pd=17.4u ps=17.4u ; Vsg 0.1 V above ml's, dl stays above mn3's saturation at ss
.ends reference_follower

.subckt reference vrect pd vref ib_ldo ib_por ib_dem vss
Xcore vrect pd vref dl pg ib_ldo ib_por ib_dem vss reference_core
Xfollower vrect pg dl vref vss reference_follower
.ends reference
