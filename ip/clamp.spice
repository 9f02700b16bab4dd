.subckt clamp vrect vss

* SENSE STACK
XS1 s1 s1 vrect vrect sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; narrow and long, so its drop at 100 nA spreads only 0.12 V from ff 70 C to ss 0 C
XS2 g g s1 s1 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; same as XS1, well on its own source
XR g vss vss rhigh w=0.5u l=135u b=19 ; 8 Mohm, holds the gate low at 1.8 V at ff 70 C

* SHUNT
XN1 vrect g vss vss sg13_hv_nmos w=200u l=0.45u ng=20 ad=38p as=41.2p pd=207.6u ps=228.4u ; 0.5 mA at 0.78 V gate at ss 0 C, and the clamp stays under 100 nA at 1.8 V at ff 70 C

* GATE COUPLING
* The gate is tied to the rail by a capacitor so that it follows the rail at notch edges. Through the
* 8 Mohm path alone the shunt kept draining the rail after a notch started, and lagged when the carrier
* returned, taking the rail above 3.0 V at ss 0 C. The capacitor also turns the shunt on while the rail
* ramps up, so it is kept small. At -6 dBm field-on rates it adds a few uA below 1.8 V.
XCF g vrect cap_cmim w=25.82u l=25.82u ; 1 pF against about 0.4 pF of shunt gate

* WIRE LOADS
Cw_s1 s1 vss 5f
Cw_g g vss 5f

.ends clamp
