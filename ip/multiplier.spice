.subckt multiplier rf vrect vss

* DIODE CHAIN
* Every n-well sits on its own cathode, so no junction conducts in the reverse half-cycle.
* n1 swings below ground, so the first diode is an NMOS in an isolated p-well on VSS. A PMOS there
* put its n-well on n1 and forward biased it to the substrate by up to 1.4 V.
XD1 vss vss n1 vss sg13_hv_nmos w=24u l=0.45u ng=4 ad=6.36p as=8.16p pd=38.12u ps=26.72u ; n1 on the inner strips, 24u holds n1 at -0.7 V at -6 dBm
Xiso1 vss vrect vss isolbox w=12u l=10u ; n-ring on VRECT reverse biases the p-well and the substrate
XD2 n2 n2 n1 n2 sg13_hv_pmos w=20u l=0.4u ng=2 ad=6.8p as=3.8p pd=41.36u ps=20.76u ; 35 uA into 1.8 V at ss and -6 dBm
XD3 n3 n3 n2 n3 sg13_hv_pmos w=20u l=0.4u ng=2 ad=6.8p as=3.8p pd=41.36u ps=20.76u ; same as XD2
XD4 vrect vrect n3 vrect sg13_hv_pmos w=20u l=0.4u ng=2 ad=6.8p as=3.8p pd=41.36u ps=20.76u ; same as XD2

* PUMP AND STAGE CAPACITORS
XC1 n1 rf cap_cmim w=25.82u l=25.82u ; 1 pF, 40 mV droop a stage at 40 uA
XC2 n2 vss cap_cmim w=25.82u l=25.82u ; 1 pF
XC3 n3 rf cap_cmim w=25.82u l=25.82u ; 1 pF

* WIRE AND WELL LOADS
Cw_n1 n1 vss 10f
Cw_n2 n2 vss 10f
Cw_n3 n3 vss 10f

.ends multiplier
