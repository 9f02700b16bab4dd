.subckt multiplier rf vrect vss

* DIODE CHAIN
* Every n-well sits on its own cathode, so no junction conducts in the reverse half-cycle.
XD1 n1 n1 vss n1 sg13_hv_pmos w=20u l=0.4u ng=2 ad=6.8p as=3.8p pd=41.36u ps=20.76u ; 35 uA into 1.8 V at ss and -6 dBm
XD2 n2 n2 n1 n2 sg13_hv_pmos w=20u l=0.4u ng=2 ad=6.8p as=3.8p pd=41.36u ps=20.76u ; same as XD1
XD3 n3 n3 n2 n3 sg13_hv_pmos w=20u l=0.4u ng=2 ad=6.8p as=3.8p pd=41.36u ps=20.76u ; same as XD1
XD4 vrect vrect n3 vrect sg13_hv_pmos w=20u l=0.4u ng=2 ad=6.8p as=3.8p pd=41.36u ps=20.76u ; same as XD1

* PUMP AND STAGE CAPACITORS
XC1 n1 rf cap_cmim w=25.82u l=25.82u ; 1 pF, 40 mV droop a stage at 40 uA
XC2 n2 vss cap_cmim w=25.82u l=25.82u ; 1 pF
XC3 n3 rf cap_cmim w=25.82u l=25.82u ; 1 pF

* WIRE AND WELL LOADS
Cw_n1 n1 vss 10f
Cw_n2 n2 vss 10f
Cw_n3 n3 vss 10f

.ends multiplier
