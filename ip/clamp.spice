.subckt clamp vrect vss

* SENSE STACK
XS1 s1 s1 vrect vrect sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; narrow and long, so its drop at 100 nA spreads only 0.12 V from ff 70 C to ss 0 C
XS2 g g s1 s1 sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; same as XS1, well on its own source
XR g vss vss rhigh w=0.5u l=135u b=19 ; 8 Mohm, 0.25 V on the gate at 1.8 V at ff 70 C with wcs passives

* SHUNT
* At the rated 0.6u length and 200u the clamp drew 85 nA at 1.8 V, ff 70 C and wcs passives, against
* 280 nA at 0.45u, because DIBL is lower. The width is doubled to keep the knee.
XN1 vrect g vss vss sg13_hv_nmos w=400u l=0.6u ng=40 ad=76p as=79p pd=415.2u ps=435.8u ; 0.5 mA at 2.90 V and 2 mA at 3.08 V at ss 0 C

* GATE COUPLING
* The gate is tied to the rail by a capacitor so that it follows the rail at notch edges. Through the
* 8 Mohm path alone the shunt kept draining the rail after a notch started, and lagged when the carrier
* returned, taking the rail above 3.0 V at ss 0 C. The capacitor also turns the shunt on while the rail
* ramps up, so it is kept small. At -6 dBm field-on rates it adds a few uA below 1.8 V; with 1.5 pF the
* rail stalled under 1.8 V at ff 70 C with wcs passives.
XCF g vrect cap_cmim w=25.82u l=25.82u ; 1 pF against about 0.8 pF of shunt gate

* WIRE LOADS
Cw_s1 s1 vss 5f
Cw_g g vss 5f

.ends clamp
