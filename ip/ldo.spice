.subckt ldo_core vrect vref ib pd fb vldo vss
* POWER-DOWN INVERTER
Xpdinvp pdb pd vrect vrect sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; logic only
Xpdinvn pdb pd vss vss sg13_hv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.7u ps=1.7u ; logic only

* BIAS
* The bias diode sits on VRECT, not VLDO, because VLDO is still down when this block starts.
* The tail takes ib without a filter, so the amplifier is biased as soon as the reference starts.
Xcib ib vrect cap_cmim w=26u l=26u ; 1 pF, keeps the diode gate on rail steps
Xmb0 ib ib vrect vrect sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.7u ps=8.7u ; takes ib_ldo, 200 nA
Xmt tail ib vrect vrect sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.7u ps=8.7u ; 1:1 tail
Xmbc nb ib vrect vrect sg13_hv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; 1/4 for the limiter
Xmbn nb nb vss vss sg13_hv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; L=2u lifts nb and gives m2 more Vds at ss

* REFERENCE FILTER
* The filter also sets how fast VLDO rises after power-down release.
Xrf vref vrf vss rhigh w=0.5u l=700u ; 2 Mohm
Xcf vrf vss cap_cmim w=14u l=14u ; 0.3 pF, 0.6 us

* ERROR AMPLIFIER
* ra and ca set a PI zero near 25 kHz: gain gm*ra/2 above it, integration below it.
Xma d vrf tail tail sg13_lv_pmos w=16u l=2u ng=2 ad=2.72p as=5.44p pd=17.4u ps=33.4u ; weak inversion at 100 nA
Xmb v1 fb tail tail sg13_lv_pmos w=16u l=2u ng=2 ad=2.72p as=5.44p pd=17.4u ps=33.4u ; matched to ma
Xmm1 d d vss vss sg13_hv_nmos w=8u l=8u ad=2.72p as=2.72p pd=16.7u ps=16.7u ; 64 um2 for matching
Xmm2 v1 d vss vss sg13_hv_nmos w=8u l=8u ad=2.72p as=2.72p pd=16.7u ps=16.7u ; matched to mm1
Xra v1 za vss rhigh w=0.5u l=642u ; 1.9 Mohm, UGF clear of the gate-drive pole on a 3.0 V rail with the demodulator's full draw
Xca za d cap_cmim w=47u l=47u ; 3.3 pF, keeps the zero near 25 kHz with the lower ra

* GATE DRIVE
* The pass gate is a current mirror from VRECT, so its Vsg holds on rail steps.
* m2c is a cascode that also caps the pass current during start-up. A narrower m2c
* limits at ss in normal operation and makes load and rail steps larger.
Xm2 s2 v1 vss vss sg13_hv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.7u ps=16.7u ; 235 nA at 5 uA load
Xm2c pg nb s2 vss sg13_hv_nmos w=64u l=1u ng=8 ad=10.9p as=13.6p pd=69.4u ps=86.8u ; W/L 128 x mbn
Xmdg pg pg vrect vrect sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.7u ps=4.7u ; 1/25 of the pass device
Xcr pg vrect cap_cmim w=20u l=20u ; 0.6 pF, gate follows fast rail steps

* PASS DEVICE
Xmpass vldo pg vrect vrect sg13_hv_pmos w=50u l=0.5u ng=10 ad=17p as=17p pd=101u ps=101u ; 0.4 V dropout at ss

* POWER-DOWN SWITCHES
* d is pulled low with v1, so ca holds no charge at release. A charge left on ca
* after a short power-down keeps VLDO about 4% low for tens of us.
Xspg pg pdb vrect vrect sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.7u ps=4.7u ; pulls the pass gate to VRECT in power-down, carries only leakage when on
Xsv1 v1 pd vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; holds the amplifier output low in power-down
Xsd d pd vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; empties the integrator capacitor in power-down
* Under a carrier the demodulator's doubler still draws from VLDO in power-down, and with nothing
* sourcing VLDO it pulled VLDO to about -0.3 V and its wells towards forward bias. Xsvl holds it at VSS.
Xsvl vldo pd vss vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.7u ps=4.7u ; VLDO no lower than -6.2 mV under a +10 dBm carrier

Cw_v1 v1 vss 5f
Cw_d d vss 3f
Cw_pg pg vss 5f
Cw_tail tail vss 3f
Cw_nb nb vss 2f
Cw_vrf vrf vss 3f
.ends ldo_core

.subckt ldo_divider vldo fb vss
* xcff cancels the pole that the capacitance at fb forms with the divider. Without it fb lags
* VLDO by about 0.4 us, and VLDO overshoots by 10% at start-up. A larger xcff makes fb read
* high during the start-up ramp, which stops the ramp short of 1.1 V.
Xrtop vldo fb vss rhigh w=0.5u l=870u ; 2.57 Mohm
Xrbot fb vss vss rhigh w=0.5u l=596u ; 1.76 Mohm, 250 nA
Xcff vldo fb cap_cmim w=14u l=14u ; 0.3 pF
Cw_fb fb vss 3f
.ends ldo_divider

.subckt ldo vrect vref ib pd vldo vss
Xcore vrect vref ib pd fb vldo vss ldo_core
Xdiv vldo fb vss ldo_divider
.ends ldo
