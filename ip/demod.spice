.subckt demod rf vldo ib rst_n dout vss

* ENVELOPE DOUBLER
* XCc and XCa halve the carrier at ac, so the doubler's devices see under 2 V at +10 dBm.
* XD1 clamps ac to VLDO instead of VSS, so the clamp's drop no longer comes off the -6 dBm envelope.
* While VLDO is still down under a carrier, ac swings to about -0.9 V. XD1 therefore sits in a deep
* n-well tub drawn with its ring on VLDO, and ac's n+ diffusion is in the tub's p-well, not in the
* substrate. The tub's isolbox is not in this netlist, because the sign-off LVS refuses an isolbox in a
* drawn cell's schematic; both of its junctions stay reverse biased and add a few fF. XRw keeps the
* p-well a net of its own, so LVS fails if the tub is missing.
XCc rf ac cap_cmim w=7.3u l=7.3u                                        ; 80 fF, with XCa sets ac at half of RF
XCa ac vss cap_cmim w=7u l=7u                                           ; 73 fF, the smallest cap_cmim
XD1 vldo vldo ac pw1 sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 2u: low drop at the -6 dBm peak current
XRw pw1 vss vss rhigh w=0.5u l=2u                                       ; 6 kohm tie of XD1's isolated p-well to VSS
XD2 env env ac env sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; as XD1, well on the cathode so no junction conducts backwards
XCe env vss cap_cmim w=3.2u l=3.2u                                      ; 15 fF, XRf takes the rest of the ripple

* DIVIDER AND CARRIER FILTER
XRa env div1 vss rhigh w=0.5u l=118.5u                                  ; 350 kohm, 0.5 Mohm in all, so ENV falls fast enough at slow with the clamp on VLDO
XRb div1 div2 vss rhigh w=0.5u l=9.64u                                  ; 28.5 kohm, div2 at 0.81 of div1, so a notch 25% deep at the pin still trips
XRc div2 vss vss rhigh w=0.5u l=41.1u                                   ; 121.5 kohm, div1 at 0.3 of env
XRf div1 filt vss rhigh w=0.5u l=17u                                    ; 50 kohm, carrier filter with the pair's gate, fast enough that FILT settles soon after a notch edge

* AVERAGING NODE
* 40 Mohm and 2.5 pF keep the precharge through ptap fast. A 20 Mohm, 5 pF version lost data-0 in the
* fast -6 dBm frame.
XRavg div2 avg vss rhigh w=0.5u l=13500u                                ; 40 Mohm, 100 us with Cavg
XCavg avg vss cap_cmim w=40.8u l=40.8u                                  ; 2.5 pF, area balanced against XRavg

* PEAK HOLD AND PRECHARGE
* The precharge copies a held peak, not div2, because RST_N may rise inside a notch. It stays on for
* some 20 to 25 us after RST_N rises, longer than a delimiter and the peak hold's settling after it, so a
* reset that ends inside a notch, while the carrier is still building up, leaves no stale level on AVG.
XD3 peak peak ac peak sg13_hv_pmos w=0.4u l=0.4u ad=0.14p as=0.14p pd=1.48u ps=1.48u ; XD2 scaled to its load, so peak and env drop alike
XCpk peak vss cap_cmim w=81.6u l=81.6u                                  ; 10 pF, holds through a 12.5 us delimiter
XRp1 peak ptap vss rhigh w=0.5u l=1119.2u                               ; 3.31 Mohm, 40 us hold with XCpk
XRp2 ptap vss vss rhigh w=0.5u l=325u                                   ; 961 kohm, ptap at 0.225 of the peak, which sits 8% above ENV, so ptap meets div2 under CW
XMsw avg pre sw vss sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; long L for low leakage onto avg
XMfz sw dout ptap vss sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; XMsw's size, opens while DOUT flags a notch, so AVG does not follow the peak hold down through a delimiter
XMrp pre rst_n vldo vldo sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; holds pre at VLDO during reset against XRt's 81 nA
XRt pre vss vss rhigh w=0.5u l=4598u                                    ; 13.6 Mohm, 34 us with XCt; fits above XCpk as 88 short segments
XCt pre vss cap_cmim w=40.8u l=40.8u                                    ; 2.5 pF as XCavg, pre reaches XMsw's turn-off 24 to 51 us after RST_N, sooner as ptap rises

* COMPARATOR
Xcmp avg filt notch vldo ib vss demod_comparator

* OUTPUT
* DOUT is the NAND of the notch flag and RST_N, so it stays at 1 during reset.
XMop1 dout notch vldo vldo sg13_lv_pmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; one inv_1 and 20 fF in 10 ns
XMop2 dout rst_n vldo vldo sg13_lv_pmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as XMop1
XMon1 dout notch mid vss sg13_lv_nmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; two in series, fall near 10 ns
XMon2 mid rst_n vss vss sg13_lv_nmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; as XMon1
.ends demod

.subckt demod_comparator inp inn out vldo ib vss

* BIAS
* Every PMOS current source below but XMh is built from the 1.8u x 2u finger of XMb to keep its ratio at every corner.
* XMh is half a finger wide, and its share of the tail moves a little with the kit's width effect.
* The finger is wide because the extracted netlist holds one device for each finger.
XMb ib ib vldo vldo sg13_lv_pmos w=3.6u l=2u ng=2 ad=1.22p as=1.22p pd=7.88u ps=7.88u         ; 200 nA from the reference, 2 fingers
XMt tail ib vldo vldo sg13_lv_pmos w=10.8u l=2u ng=6 ad=3.67p as=3.67p pd=22.28u ps=22.28u   ; 600 nA tail, 0.13 V headroom at ss
XMh hyst ib vldo vldo sg13_lv_pmos w=0.9u l=2u ng=1 ad=0.31p as=0.31p pd=2.48u ps=2.48u       ; K = 1/12 of the tail, a window near 18 mV, so FILT clears it at -6 dBm with AVG at 0.81
XMl o2 ib vldo vldo sg13_lv_pmos w=3.6u l=2u ng=2 ad=1.22p as=1.22p pd=7.88u ps=7.88u         ; 200 nA pull-up for o2

* INPUT PAIR
XM1 x1 inp tail tail sg13_lv_pmos w=6u l=3u ad=2.04p as=2.04p pd=12.68u ps=12.68u   ; 18 um2 for 0.7 mV pair sigma
XM2 o1 inn tail tail sg13_lv_pmos w=6u l=3u ad=2.04p as=2.04p pd=12.68u ps=12.68u   ; matches XM1

* MIRROR LOAD
XM3 x1 x1 vss vss sg13_lv_nmos w=3u l=5u ad=1.02p as=1.02p pd=6.68u ps=6.68u        ; 15 um2 for 1 mV sigma, x1 near 0.2 V
XM4 o1 x1 vss vss sg13_lv_nmos w=3u l=5u ad=1.02p as=1.02p pd=6.68u ps=6.68u        ; matches XM3

* HYSTERESIS
* K I_tail is steered to the side that holds the present decision. The window is 2 n Ut ln((1 + K)/(1 - K)), near 30 mV.
XMsa x1 out hyst vldo sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; small switch, on while out is low
XMsb o1 o2 hyst vldo sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; small switch, on while out is high

* OUTPUT STAGE
XMn o2 o1 vss vss sg13_lv_nmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u       ; beats XMl with o1 at 0.45 V at ss
XMip out o2 vldo vldo sg13_lv_pmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; drives the DOUT gate and XMsa
XMin out o2 vss vss sg13_lv_nmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; half of XMip for a mid-rail threshold
.ends demod_comparator
