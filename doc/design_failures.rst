Design failures
===============

Each note gives what failed, why, and the fix that is now in the design or the benches. Figures in these
notes come from the block benches and scratch runs made while designing, all on the schematic. The
sign-off figures are in the README.

Multiplier and clamp
--------------------

- **First n-well forward biased to the substrate.** XD1's n-well sat on n1, which went to -0.7 V at
  -6 dBm and -1.4 V at +10 dBm. XD1 is now an NMOS in an isolated p-well on VSS with its n-ring on
  VRECT. Its own source junction in the p-well still conducts in the rectifying direction, and the
  parasitic NPN into the n-ring is not modelled.

- **Clamp overshoot at notch edges.** Without a gate capacitor the clamp's shunt followed the rail only
  through its 8 Mohm sense resistor. The rail sagged 0.44 V at a +10 dBm notch and overshot to 3.14 V
  at slow when the carrier returned. A 1 pF cap_cmim from VRECT to the shunt gate now makes the gate
  follow rail steps.
- **Rail collapse at the start of a run.** A transient started with ``uic`` and an initial condition on
  VRECT alone dropped the rail to about 1 V in 0.5 us. The kit's cap_cmim puts 55 mohm in front of an
  inner plate node, which started at zero. The frame benches now set that node as well.

- **Clamp leakage at ff MOS with wcs passives.** With ff MOS, wcs passives, 70 C and a 1.8 V rail
  pdown read 280.1 nA, 279.5 nA of it the clamp, and the worst of 30 mismatch samples 316.7 nA, over
  the limit. The crossings had run that case at 27 C only. A higher resistance puts more voltage on the
  shunt's gate at the same sense current, and the 0.45 um shunt's subthreshold current rises steeply
  with it through DIBL. The shunt is now 400 um wide at the rated 0.6 um length. At 200 um and 0.6 um
  it leaked 85 nA there, and twice the width brings the knee back (0.5 mA at 2.898 V at slow against
  2.906 V). pdown at that crossing now reads 145.6 nA, with a worst sample of 160.7 nA (crossings,
  schematic). A sense resistor of rppd, which would track the MOS instead, leaked about 235 nA, because
  the binding pair of cases both have wcs passives. A coupling capacitor of 1.5 or 2 pF, tried to win
  back the deeper notch sag of the wider shunt, let the rail stall under 1.8 V during field-on at the
  same crossing, so it stays 1 pF.
- **Clamp knee above 3.0 V at ss MOS with bcs passives.** The clamp bench needs 3.11 V at 0 C for
  0.5 mA at that crossing, before and after the shunt change. rf_decode's +10 dBm frame there puts
  the rail at 3.100 V at 0 C and 3.122 V at 70 C (``make crossings``), over rail_high's 3.0 V. It is
  not mended yet and is listed in signoff/pending.

- **Rail overshoot while a strong carrier pumps it up.** In the device bench the +10 dBm carrier pumps
  the rail from 2.2 V with the shunt's gate empty, and at slow the rail reaches 3.187 V before the gate
  has charged, against 3.081 V with the former 0.45 um shunt, whose gate was half the size. The gate
  coupling capacitor no longer outweighs the gate, so the shunt turns on later. rf_decode, whose rail
  starts at 1.8 V, peaks at 2.894 V at slow, so rail_high is met, but the case is listed in
  signoff/pending until the coupling is rebalanced without stalling the field-on at -6 dBm.

- **RF at 0.37 V peak at -6 dBm in the whole macro.** The match was tuned with 0.3 pF on RF standing in
  for the demodulator, whose real load is an 80 fF coupling capacitor. Without the missing 0.22 pF the
  series inductor resonated far above 960 MHz and the multiplier drew nothing. The pi's load-side
  capacitor was tuned again with the demodulator in place and is now 0.29 pF.

Reference, LDO and POR
----------------------

- **Regulation lost at slow.** The LDO's current-limit mirror used two channel lengths, which gave a
  ratio of 3 instead of 16. Both sides now use the same length.
- **POR never tripped.** An lv NMOS mirror pulled the lv PMOS drain so low that its current rose. The
  mirror is now hv.
- **VREF moved 20 mV on a 0.3 V rail step.** The reference's mirror gates lagged VRECT. Capacitors from
  the mirror gates to VRECT were added in the reference and the LDO.
- **LDO loop read -25 degrees.** The PI capacitor was sized by side length (67 fF instead of 4.5 pF).
- **LDO wake-up took 13 to 26 us.** The divider node lagged VLDO by 0.4 us, which gave 9 to 12%
  overshoot, and the integrator capacitor wound up during start-up and kept charge across a short
  power-down. A 0.3 pF capacitor across the top divider resistor removed the lag, the bias filter was
  dropped, and a switch now empties the integrator in power-down. Wake-up of the LDO is now 4 to 7 us.
- **VLDO dipped 4% just before RST_N rose.** Crowbar current in the POR's Schmitt trigger loaded VLDO.
  The trigger's devices are now 4 um long.
- **Rail step of 1.56% at slow.** The start-up current limiter was active in normal operation at slow.
  It was widened and its reference device lengthened.

- **Slow wake-up on a high rail (fixed).** At +10 dBm the clamp holds the rail near 2.8 to 2.9 V
  when PD is released. There the reference's core starts at once, but VREF then climbs for 13 us at tt
  and 33 us at slow, so VLDO and RST_N follow late. At slow and +10 dBm the frame is lost and the wake,
  decode, pulse and LDO rows fail. The start-up bench, run by hand at slow with a 2.9 V rail, shows the
  same 33 us. The locked corners feed the block benches at 1.5, 2.0 and 3.0 V, so no block bench had met
  this crossing. Runs of the start-up bench at tt with a 2.0 V and a 2.8 V rail show the cause. The kick
  ends as soon as ng rises, which takes 0.2 us at 2.0 V but under 0.1 us at 2.8 V. At 2.0 V the kick has
  charged node t (the lv device's source and well) to 0.7 V by then. At 2.8 V node t is left near 0 V and
  charges from the 170 nA branch for about 10 us, and VREF follows it. The kick must charge t as well,
  or end on t instead of ng. The kick now ends only once both ng and t are up, through md in series
  with a new device mdt whose gate is on t. VREF settles in 2.0 to 4.3 us after release on rails from
  1.5 to 3.0 V at every corner (start-up bench, schematic).
- **LDO slow to settle after a hard kick.** With 1 um kick devices the core's bias overshot by about
  two orders of magnitude and upset the LDO's integrator, so VLDO took 11 us to come within 2% at slow
  on a 3.0 V rail. m5 and m5p are now 2 um long, which brings it to 8.6 to 9.5 us.
- **Start-up bench stopped with "timestep too small" as RST_N rose.** Wire loads on the POR trigger's
  inner nodes and 5 fF on the bench inverter's output let every configured corner and crossing run. One
  scratch case (ff MOS, wcs passives, 3.0 V rail) still stops, and its cause was not found.

- **LDO margin under 45 deg on the clamped rail.** The loop bench ran each corner at its own rail with
  100 kohm stand-ins for the POR's and demodulator's bias inputs. At +10 dBm the rail sits at the
  clamp and the demodulator draws up to 6.7 uA more from VLDO (demod_draw, fast, schematic, rounded
  up). The loop gain grows with the load, and on a 3.0 V rail with that draw the bench gave 46.9, 42.7
  and 55.3 deg at tt, slow and fast, with the UGF at 416, 363 and 430 kHz. The PI resistor was cut
  from 2.5 to 1.9 Mohm and its capacitor raised from 2.5 to 3.3 pF, which keeps the zero near 25 kHz
  and moves the UGF away from the gate-drive pole. The worst state is still 3.0 V with the full draw,
  now at 62.3, 58.8 and 66.7 deg (ldo_loop, signoff sim). The load step there is 9.8 to 11.2 mV and
  the 0.3 V rail step 13.8 to 17.3 mV, about 0.5 mV more than before. Three other cuts were run at slow.
  The resistor alone at 2.0 Mohm gave 55.4 deg. 1.6 Mohm with 3.9 pF gave 67.8 deg on the old deck
  but a fifth more rail step. A larger feed-forward capacitor across the divider's top resistor cost
  margin. 0.45 pF gave 35.6 deg at slow, and 0.6 pF 29.9 deg on the old deck at 2.9 V with 4.2 uA
  more load.
- **Loop bench with the real POR and demodulator.** With both blocks instanced on VLDO ngspice found
  no operating point at most rails and corners (Newton, gmin and source stepping, and the transient
  fallback, which left VLDO 0.8% low or stopped on a timestep too small). Nodesets from the running
  state helped only at the rail and corner they came from. The bench therefore loads VLDO with the
  two blocks' bias-input devices at their own sizes and with the demodulator's measured draw as a DC
  sink. A 960 MHz transient inside the loop deck would cost over 100 CPU seconds a microsecond, so the
  draw comes from the demod_draw bench, and the largest over the corners and crossings is taken at
  every corner.
- **VLDO below ground in power-down under a carrier.** XD1 clamps the doubler's ac node to VLDO, so
  under a strong carrier the doubler keeps drawing its charge from VLDO in power-down, when nothing
  sources VLDO. In a whole-macro run at tt and +10 dBm with PD high, VLDO sank through the 100 pF load
  towards -0.3 V, and every n-well on VLDO came to the forward-bias limit. No bench had run power-down
  with a carrier. The LDO now has xsvl, an hv NMOS gated by PD, from VLDO to VSS. In the device bench's
  power-down state VLDO stays between -6.2 and +67 mV at every corner (device_voltages, CI run). At
  fast the start-up bench then stopped with a timestep too small as RST_N rose on the slow rail ramp
  (w = 1 and 2 um failed, 4 um ran). With the LDO loop's new PI values it runs at every corner.
- **VLDO 6% low at ff MOS, wcs passives and 70 C.** The configured corners pair ff MOS with bcs
  passives and ss MOS with wcs, where the resistor's shift of VREF partly cancels the transistors'.
  The crossings had run ldo_dc at 27 C only and no frame at all. At rc_wcs_mos_ff and 70 C, rf_decode
  gave 5.83% at -6 dBm and 6.25% at +10 dBm, both decoded without error, and ldo_dc on a 2.0 V rail
  4.28% (1.59% at 0 C, 1.27% and 2.22% at rc_bcs_mos_ss at 0 and 70 C). In the frames VLDO sat near
  1.050 V with about 1% of notch ripple on top. The cause was ml, the diode-connected lv PMOS of the
  threshold difference. At ff and 70 C its Vsg, and so its Vsd, fell to 26 mV, under one VT, so it
  left saturation. VREF then moved by about one VT for each e-fold of I0, against 0.4 VT with ml
  saturated, and I0 follows rhigh, whose wcs value is 25% above typical. In scratch sweeps of VREF
  over ss, tt and ff, the three rhigh corners and 0, 27 and 70 C, VREF spread by +-3.22%. Raising
  ml's current density gives it Vsd but loses the PTAT that cancels the threshold difference's
  CTAT (+-3.1 to 5.9% for three smaller ml). A larger mh, tried to lower its slope factor, moved its
  Vsg by 1.65 VT per e-fold, so the hv device's slope is intrinsic and that was dropped. ml's drain
  now goes to its own node, dl, and an lv PMOS follower drives VREF from dl, so ml's Vsd is its Vsg
  plus the follower's. ml was halved to keep VREF flat over temperature, and the LDO divider moved to
  870 and 596 um for VREF's 0.448 V. The sweep's spread is now +-1.40%, and ldo_dc at rc_wcs_mos_ff
  reads 1.04% and 0.83% at 0 and 70 C. The follower's pole sat near the new loop's crossover, because
  ml's gate loads VREF with about 0.15 pF, and the loop had 44 deg. A twice larger follower current
  did not help, and 0.3 pF on dl gives 63.6 to 67.4 deg (reference_loop). With that loop, a release
  at fast on a 1.5 V rail took VLDO 15.2 us to come within 2%. ml had charged dl to near t while VREF
  was held low, the follower then let its bias pull VREF to about 0.7 V, and dl came back only on
  mn3's 10 nA. mdl now holds dl low while the kick runs, and that case takes 4.1 us. ml then sees
  up to 1.498 V from source to drain at slow in device_voltages' release on a 3.0 V rail, under the
  1.65 V rating. Holding dl at VREF through the kick instead took 16.6 us at ss MOS, bcs passives and
  70 C on a 1.5 V rail. With dl floating in power-down, ldo_dc at rc_wcs_mos_ff and 70 C found a false
  operating point (VREF at 10 V) and the release deck stopped on a too small timestep at tt, so xsdl
  grounds dl in power-down. The frames at both crossings and both temperature ends are in
  doc/crossings.rst.
- **Nodeset rejected.** ngspice 45 gave ".nodeset syntax error" for a braced expression on any node
  but the one that ldo_loop first used, so the loop benches set ng and VLDO only. Their operating
  points land in the running state at every corner and rail without the pg term.
- **False operating points in power-down.** With the follower in the reference, pdown's operating
  point at slow, 70 C and 1.8 V came out with the rail at 0 V, and the transient from it read 114 uA
  (signoff run of 7dac79e). A nodeset on PD as well fixed that case but sent one of 30 mismatch
  samples at rc_wcs_mos_ff and 70 C to the same false solution, and the transient then stopped on a
  too small timestep. With the reference's mirror gate pg also set to the rail, every corner and both
  passive crossings at 0, 27 and 70 C on 1.5, 1.8 and 2.0 V rails converge, and so do both sets of
  30 samples run (rc_wcs_mos_ff at 70 C, rc_bcs_mos_ss at 0 C). ``make crossings`` had counted the
  stopped sample's figure, printed from failed measures, as -0 nA. It now leaves such a sample out
  and gives the count of failed samples.
- **Comparator bench stopped at a trip.** The comparator bench takes its bias from the reference, and
  with the follower in place one tt mismatch sample in 30 stopped with a too small timestep at a
  trip, so the offset and window rows printed nothing in the signoff run. At 10 ns steps every tt
  sample runs, at 25 CPU seconds a sample, about twice the time at 20 ns. One slow sample in 30 still
  stops at a trip (signoff sim, outside CI, which draws samples at tt only).

Reference under lv/hv and n/p skew
----------------------------------

VREF rests on Vsg(hv PMOS) - Vsg(lv PMOS). The kit's ss and ff move both thresholds together, but
with the lv libraries fast and the hv libraries slow VLDO is off by 22.4%, and by 21.5% the other way
(skew bench, tt; 20.9% before ml had its follower). Any core built on MOS thresholds alone moves
with one of the two skews, so the attempts below take VREF from
the kit's vertical PNP (pnpMPA). Each was run in scratch decks, outside the macro, on the ldo_dc,
skew and start-up benches with the attempt in place of the reference. The reference in ip/ stays the
MOS core, so every binding LDO row still runs on it.

- **Attempt 1, sub-1 V bandgap without an amplifier (fails start-up and rail steps).** The present
  self-biased loop forces the emitters of q1 (one 3 um x 3 um pnpMPA) and q2 (eight) equal, with
  r0 = 1.24 Mohm to q2 and r1 = 12.4 Mohm from each emitter to VSS, so each branch carries
  Vbe/r1 + VT ln8/r0. A PMOS copy at twice that current into r3 = 2.5 Mohm gives VREF = 0.470 V, with
  an NMOS follower in series to limit VREF while the kick overdrives the mirror. Bias outputs come
  from a PMOS copy into an NMOS diode. Figures: VLDO off by 0.12% at tt, 1.58% at slow and 2.16% at
  fast; under the four skews 0.11 to 0.28%; VREF moves 0.2 mV from 0 to 70 C. It fails elsewhere.
  Below a 1.35 V rail the core has a stable state with both PNPs nearly off, and the start-up bench
  reads 25.5 us at tt, 26.9 at slow and 13.5 at fast against 10, with VLDO overshooting to 1.25 to
  1.42 V. A 0.5 V rail step in 100 ns moves VREF by 13% and VLDO from 0.960 to 1.218 V (the MOS core:
  1.079 to 1.115 V), because the weak-inversion copy into 2.5 Mohm follows pg as it lags the rail.
  The core draws 392 nA at tt and 590 nA at fast, against 190 nA. Mismatch, the LDO loop and the
  device voltages were not run. 9.6 mm of rhigh would also have to be drawn.
- **Attempt 2, the same bandgap with a continuous start-up (fails rail steps).** The capacitive kick,
  which also fired on rail steps, is replaced by a detector: a 50 Mohm branch from the rail biases a
  pull-up on node st, a copy of the core current pulls st low once the core runs, and while st is high
  a small NMOS drains pg. r1b is 5% shorter than r1a, because with equal r1 the core found a second
  operating point at ss with both PNPs off, which the current sense cannot tell from a running core.
  The mirror and pair moved to L = 2 um and cpg to 0.15 pF so that start-up does not overdrive the
  core. Figures: the start-up bench reads 4.16 us at tt, 5.57 us at slow and 2.62 us at fast, with
  VLDO at most 1.142 V (the slow deck held its main rail at 2.0 V instead of 1.5 V; a release on a
  fixed 1.5 V rail at slow settled in 1.68 us). VLDO is off by 0.19% at tt, 2.52% at slow and 3.16%
  at fast, and by at most 0.35% under the four skews. It still fails the 0.5 V, 100 ns rail step,
  with VLDO between 0.998 and 1.228 V at tt. pg lags the rail by several mV through the charge on its
  capacitance to ground, and in weak inversion each mV of Vsg moves VREF by about 2.7%. The core draws
  443 nA at tt and 708 nA at fast. A mirror cascode does not fit at ss on a 1.5 V rail. A pre-regulated
  core supply or a cascode on mn2 with its own bias is the next step. Mismatch was not run.
- **Attempt 3, the same core on a local supply (best so far, not adopted).** With the mirror on an
  ideal supply VREF held through the rail step, so the fault was the mirror's own supply. A cascode
  leaves no room at ss on a 1.5 V rail (mp1 has about 117 mV), so the mirror, the VREF copy and the
  bias copy now sit on vcore. mps feeds vcore with about 600 nA, twelve times a 50 nA copy of the
  core's bias, its gate held to the rail by 0.3 pF so the feed holds through a step. A stack of three
  hv PMOS diodes takes the surplus and 5.4 pF holds vcore, which sits at 1.72 V at tt and 1.45 V at
  fast, while at slow mps is in dropout 31 mV under the rail. The start-up also opens mps. VREF is
  still r3 times the copy, so the supply adds no threshold. Figures: VLDO off by 0.13% at tt, 2.83% at
  slow and 0.23% at fast, and by 0.23 to 0.47% under the four skews. The start-up bench reads 7.23 us
  at tt, 8.99 us at slow and 5.32 us at fast, on the corners' own rails. On the 0.5 V, 100 ns step VLDO
  stays within 1.091 to 1.110 V at tt and 1.088 to 1.106 V at fast, but at slow, with no headroom to
  regulate, it swings from 1.030 to 1.116 V. The reference draws 351 nA at slow, 704 nA at tt and
  1.11 uA at fast. The start-up runs stopped with a timestep too small in q1 until the wiring
  estimates on the emitters were raised from 5 to 10 fF, so they are fragile. Mismatch, the LDO loop,
  power-down current and the whole macro were not run with it, and it is not in the design. It is the
  core to take forward once those runs and the slow rail step hold.

Demodulator
-----------

- **Doubler over the thick-oxide rating at +10 dBm.** With XD1 clamping ac to VSS, ac swung from
  -0.9 to +3.7 V, so the doubler devices saw 3.3 to 3.5 V and ac forward biased its n+ diffusion to the
  substrate. A 73 fF capacitor to ground now halves the carrier at ac and XD1 clamps to VLDO, so the
  doubler devices see at most 1.5 V, and ac stays above ground while VLDO is up.
- **Match detuned by the attenuator.** The new demodulator load of about 40 fF dropped the multiplier
  current from 34.5 to 27.2 uA at tt and -6 dBm. The load-side capacitor was re-tuned from 0.29 to
  0.255 pF (35.3 uA).
- **Pulses narrowed at slow, -6 dBm.** With ENV's notch level lifted by the clamp to VLDO, its 1 Mohm
  fall made DOUT fall 0.44 us late and rise 0.16 us late (0.34 us of error in a schematic rf_decode run
  at slow). The divider was halved to 0.5 Mohm, which gave 0.095 us in demod_frame at slow and the
  1.1 V RF peak. It doubles the doubler's current from VLDO, about 1.4 uA at -6 dBm.

- **Hysteresis fell from 38 to 14 mV at fast.** A cross-coupled load leaked on its off side at ff and
  70 C, and the kit's width effect changed a 6u/4u mirror ratio to 1.92. The comparator now steers a
  fixed share of its tail current to the side that holds the decision.
- **Comparator took 0.15 to 0.2 us at -6 dBm.** Replaced by the steered-current OTA, 40 to 91 ns at tt.
- **ENV fell in 0.33 us.** The coupling capacitor discharged into ENV. The divider is now 1 Mohm with
  an 80 fF coupling capacitor and 15 fF on ENV.
- **Peak hold set the threshold at 63% of the swing.** Its diode ran at a lower current than the ENV
  diode. The peak-hold diode is now scaled to its load.
- **Input pair in triode near 0.05 V.** The divider ratio went from 0.2 to 0.3 and the pair's W/L rose.
- **Extracted demodulator three times slower than its schematic.** Every 0.6 um finger of the
  comparator's current sources extracted as its own device, 35 in all. The sources now use a 1.8 um
  finger (XMb 2, XMt 6, XMh 1, XMl 2). The tail rises from 514 to 600 nA, K stays at 1/6, and the
  tail keeps 0.13 V of headroom at ss. The extracted netlist went from 64 to 40 MOS, and a frame from
  574 to 374 CPU seconds at the same settings.
- **Averaging node at 20 Mohm and 5 pF.** Halving XRavg and doubling XCavg kept the 100 us and would
  have halved the averaging resistor's 90 segments. It also makes the precharge through ptap twice as
  slow. The rf_decode frame at fast and -6 dBm lost data-0, with every other pulse about 0.28 us
  short. XRavg is back at 40 Mohm with 2.5 pF, and with the new comparator sources kept all seven
  rf_decode points decode again.

- **ac below ground while VLDO is down (fixed).** At field-on under a +10 dBm carrier, and in
  power-down under a carrier, VLDO is near 0 V and XD1 clamps ac near -0.9 V. ac was an n+ diffusion
  in the substrate, so device_well_forward read -0.92 to -0.94 V in the CI run of 8a3076c. XD1 now
  sits in a deep n-well tub, drawn with the kit's generator, with its ring on VLDO and its p-well
  tied to VSS through XRw (6 kohm rhigh). The sign-off LVS refuses the kit's isolbox in a drawn
  cell's schematic ("neither a defined subcircuit nor a device of the kit"), so the tub's junctions
  are in neither netlist; both stay reverse biased. XRw keeps the p-well a net of its own, so LVS
  fails when the tub is missing (planted layout fault demod_layout_tub_missing), and the device bench
  counts an NMOS on such a net as isolated. The KLayout deck first asked for 1.24 um of tub around the
  p-well tap and 0.62 um of n-well over the tub's edge, which the generator's ring gives only in part;
  four n-well strips inside the ring make it up. In a device_voltages sim after the change ac still
  reaches -0.92 to -0.94 V, now inside the tub with the p-well at -0.08 to -0.10 V, and the lowest
  substrate diffusion is the multiplier's XD3 well: -0.227 V at tt, -0.248 V at slow, -0.209 V at
  fast (reduced extraction).

- **pulse_low missed at fast on the layout (fixed).** With the reduced extraction in the macro, the
  rf_decode frame at fast and -6 dBm decodes but its first data-0 after the delimiter comes out 0.44 us
  short (pulse_low 0.442 us in the CI run, limit 0.3). The other pulses are 0.23 to 0.32 us short. The
  same frame on the schematic demodulator gives 0.255 us at both the 90 and the 100 ps step, while the
  reduced extraction gives 0.550 us at 90 ps. So on the layout that edge crosses the threshold with
  little overdrive, and the step moves it. On Magic's netlist as it is, at 100 ps, the same frame
  gives 0.472 us, so the layout causes it and the reduction moves it by 0.03 us.
  Which wiring capacitance does it has not been traced. The scratch wake fix in the next note gave
  0.135 us in this frame on the schematic, but it is not adopted (next note).

  The precharge window of the next note fixes it: the switch stays on into the delimiter, so AVG
  leaves the delimiter at the peak hold's tap and not averaged down towards the notch level. On the
  reduced extraction with the window (before the tub of XD1 was drawn), rf_decode at fast and -6 dBm
  gives 0.075 us, at tt and +10 dBm 0.022 us, and wake_pulse at tt 0 errors and 0.081 us; the
  demodulator alone over 8 mismatch samples at tt gives 0 errors and 0.143 to 0.170 us (signoff sim
  runs). The schematic gives 0.140 us at fast and -6 dBm.

- **Wake case lost after the precharge tap moved to 0.2 of the peak (fixed).** In the wake_pulse bench
  (tt, -6 dBm, DC-fed rail) PD falls at 0.5 us and the lead notch starts at 3 us. By then the carrier
  at RF is still weak, because the multiplier's stage capacitors are still charging, so ENV and the
  held peak reach only 0.64 V against 0.93 V once settled. RST_N rises at 6.8 us, 3.8 us into the
  notch, with AVG precharged to 0.10 V. FILT then sits at 0.087 V in a notch and 0.265 V under carrier,
  so AVG is only 15 mV above the notch level, inside the hysteresis window. AVG needs about 100 us to
  recover, and DOUT reads a 10.7 us delimiter and misses data-0 and data-1. Two taps were tried in
  scratch runs of the same case. A tap at 0.25 of the peak decodes the command with 0 errors and
  0.315 us of width error, a tap at 0.3 with 0 errors and 0.226 us. Neither is kept. In a normal wake,
  with RST_N rising under a settled carrier, a 0.3 tap puts AVG at FILT's carrier level, and 0.25
  leaves 35 to 45 mV of margin at -6 dBm. A threshold that keeps following a fraction of the held
  peak after reset, rather than a tap read once, is the likely fix.

  A first cut of it was simulated and drawn in scratch, not yet in the design. A 1 Mohm rhigh
  (XRtrack, 338 um) joins ptap to AVG at all times, and the precharge switch XMsw with its inverter
  XMrp and XMrn goes, so AVG follows 0.2 of the held peak with about 4 us and 3 MOS fewer. On the
  schematic, wake_pulse at tt decodes with 0 errors and 0.215 us, AVG rising to 39 mV above FILT's
  notch level at the delimiter. demod_frame decodes at every corner and both RF levels (worst 0.110
  us), demod_cw at the three corners (worst 0.167 us), and rf_decode at tt -6 and +10 dBm and at slow
  and fast -6 dBm (fast 0.135 us). Under long CW AVG settles at 0.215 to 0.221 of ENV. Drawn, as two
  169 um segments beside XRp2, it passes DRC, LVS and the planted layout fault, grows the cell from
  59,306 to 64,721 um2, and on the extraction gives 0.140 and 0.160 us in the demodulator frame at tt
  and 0.210 us in demod_cw at slow. The remaining rf_decode corners, the mismatch frames, wake_pulse
  on the layout and the device voltages have not been run on it.

  It is not adopted. With XRtrack outweighing XRavg 40 to 1, AVG is a threshold at 0.2 of the held
  peak with a 4 us time constant, and XRavg's 100 us average of the frame is left with a fortieth of
  its weight. The specification builds the demodulator on an averaging node that is precharged on
  wake, and the architecture's averaging time constant of at least 100 us with a tap for the frame
  mean answers the drift of the threshold position (the design review's threshold-position finding).
  The fix has to keep that node.

  The fix in the design keeps the precharge switch on for a set time after RST_N rises. The reset
  PMOS XMrp holds the switch's gate, pre, at VLDO during reset, and after it pre falls through XRt
  (13.6 Mohm, 88 short segments above XCpk) into XCt (2.5 pF), so XMsw turns off some 20 to 25 us after
  RST_N rises: longer than a delimiter and the peak hold's settling after it. A current source into a
  capacitor with an inverter was the first idea; it needs four more MOS, which cost CPU minutes in
  every frame, while the RC needs none and replaces the reset inverter's NMOS. While the window is
  open AVG follows ptap within about 2 us; afterwards it is the 100 us averaging node again. In the
  rf_decode frame the window closes inside the delimiter, so every later pulse is judged with AVG
  averaging; in the demodulator-alone frame (RST_N at 5 us) the delimiter and data-0 fall inside it.
  On the schematic, wake_pulse at tt decodes with 0 errors and 0.154 us, the demodulator frame at tt
  gives 0.105 and 0.096 us, and rf_decode at fast and -6 dBm 0.140 us. The drawn cell keeps its
  outline (59,306 um2): XRt sits above XCpk and XCt above XCavg.

Model
-----

- **Model pulses 0.07 to 0.14 us narrower than the transistors' (partly fixed).** The first cut took
  the peak hold's tap from the front run's staircase, whose 1.5 us steps end before the peak hold has
  charged, held the peak at the envelope's maximum at once, and read the carrier levels 1 us after the
  demodulator's run started, before ENV had settled. On the demodulator-alone frame the transistors'
  ptap kept rising from 0.129 V at 4.5 us to 0.164 V at 30 us while the model's stayed at 0.145 V, so
  the model's threshold sat low and its pulses came out narrower: agreement 0.094, 0.121 and 0.139 us
  at tt, slow and fast. The tap now comes from the divider with the carrier off (rc run), the peak
  hold charges with an attack time and level fitted to three samples 2 us apart while it fills from
  empty (edges run), and the carrier levels are read after 5 us. ``make sweep`` then gave 0.056, 0.047
  and 0.123 us. At fast the model still closes the precharge window sharply where pre crosses 0.6 V,
  while the lv switch, with its lower threshold there, turns off gradually and later; data-1 comes out
  0.12 us narrower in the model. model_agreement stays listed at fast.
- **A pulse that both sides missed counted as agreement.** The first cut of the agreement skipped a
  sent pulse that neither the model nor the transistors answered, so two frames that both failed to
  decode would have agreed. Such a pulse now counts its full width (test case).
- **The model's fault check did not finish.** ``signoff run --only faults`` first re-runs the macro's
  whole clean specification as its reference and stopped after its 60 minutes, so the comparator-pair
  patch (XM2 at 0.3 um, a slipped decimal point) was not checked and is out of the configuration;
  fault_model stays listed.

Benches
-------

- **rf_decode took about four hours.** A 2 us slice with gear integration and reltol of 1e-4 took 93 s
  per 0.5 us at 120 points a carrier cycle. Trapezoidal integration with reltol 1e-3, trtol 10 and a
  65 ps step limit gives about 20 points a cycle, moves the envelope by 0.2%, and runs a frame in about
  45 CPU minutes.
- **The locked frame rows could not run at the corners.** The sign-off command refuses a row over corners
  of different rails unless the deck uses the rail voltage or the row gives a reason. The frame bench has no
  rail supply. The locked rows now carry that reason, so they run at every corner and the own stand-in
  rows were removed.
- **Mismatch frames on the whole macro cost 110 CPU minutes.** The decode and pulse mismatch rows now run
  the demodulator alone on a DC-fed VLDO, with RF at the pin level that the whole macro reaches at
  -6 dBm. The saving is smaller than hoped. The demodulator alone takes about 1 ms a time point against
  about 1.4 ms for the macro, because the carrier sets the number of points, so one frame costs about
  10 CPU minutes against 13.
- **CPU minutes depend on the load of the machine.** The same 1 us demodulator run took 18 CPU seconds
  with five jobs on the eight cores and 87 with fourteen. Run times in the README are taken from the
  sign-off run, where the command keeps eight jobs at most.
- **Step limit.** One demodulator frame at tt and the -6 dBm pin level was run with 45, 90 and 110 ps
  step limits (outside CI). Against 45 ps, the 90 ps run moved FILT by at most 0.15% and ENV by 4 mV,
  and no DOUT edge by more than 1 ns. Every frame bench then ran at 90 ps, which halves the time points
  of the 45 ps run and saves about a fifth against the 65 ps used before.
- **Step limit of 100 ps.** With the reduced demodulator in the macro, the +10 dBm rf_decode runs
  came near 30 CPU minutes each. The demodulator frame at tt and an RF peak of 1.1 V, on the reduced
  netlist, was run at 45, 90, 100 and 110 ps. Against 45 ps no DOUT edge moved by more than 0.05, 0.07
  and 0.11 ns, and the pulse width error stayed at 0.0233 to 0.0234 us. A 3 us slice of rf_decode at
  tt and -6 dBm, from the start of the frame, is less forgiving. Against 45 ps, FILT and ENV read 3.7%
  and 3.8% low at 90 ps, 5.3% and 5.6% at 100 ps and 7.6% and 8.0% at 110 ps, and VLDO at 3 us 1.2%,
  1.8% and 2.6% low. The review's figure of 0.5% at 90 ps was not reproduced on the present circuits.
  A coarser step samples the carrier's peaks less well, so the envelope and the rail charge come out
  low. This is pessimistic for decoding and wake-up, and ENV, FILT and AVG share it, so the decision
  barely moves. It is optimistic for rail_high by the same few percent, where the clamp leaves 0.2 V
  of margin. Every frame bench now runs at 100 ps, which saves a tenth of the time points.

- **Comparator samples stopped at a trip.** Two of the 30 mismatch samples stopped with a timestep too
  small on VLDO, with gear and with trapezoidal integration alike, and which two moved with every change
  of the comparator. VLDO sat behind 10 ohm with the 100 pF baseband load. With VLDO on an ideal source
  all 30 run. The four samples that had stopped gave offsets and hysteresis within 0.003 mV of runs
  of the same samples that had finished with other integration settings.
  The comparator's supply coupling to the real LDO is left to the frame benches, where it runs on VLDO.
- **reltol.** In a 3 us slice of rf_decode at tt and -6 dBm, reltol 3e-3 took 11% fewer Newton
  iterations than 1e-3 and moved FILT and ENV by 0.3%. Every frame bench now uses it. reltol up to
  1e-2 and vntol 1e-4 saved under 2% more.

- **Device-voltage bench start.** Empty multiplier stages put 4 V across XD4, and a rail started at the
  clamp's level overshot while the shunt's gate charged. The bench sets the stage nodes and starts the
  rail at 2.2 V. The release case starts with uic, because the operating point with PD asserted failed
  on the isolbox diodes.
- **The quiescent bench passed with the macro off.** PD was held low from the start, so the reference
  started only through ngspice's transient fallback. The bench now releases PD with an edge and prints
  no figure unless RST_N is high and VLDO is within 5%.
- **A reference that never starts passed the start-up row.** With VREF near zero, "within 2% of its
  final value" held at once. The start-up bench now reports the whole window when VREF does not reach
  0.35 V.

- **The clean-clone CI did not finish in its 120 minutes.** Both sign-off configurations ran at once, the
  macro on five cores and the drawn demodulator on three. The demodulator's configuration passed after
  68 minutes (its seven extracted frame runs about 23 minutes each); the macro's was still running when
  the CI was stopped. A `signoff sim` of rf_decode at all seven of its points, on seven of the eight cores,
  then showed the cause: each whole-macro frame takes over 45 CPU minutes at the 90 ps step, not the 20
  to 29 that were assumed from the earlier sign-off run. A 1 us slice from the start of the frame costs
  45 CPU seconds on the present circuits with two runs on the machine and 49 with eight, and 47 with
  eight on the circuits of the earlier landing, so neither the circuit changes nor the load explain it. The frame runs alone exceed
  the 30-minute limit for one run, and the whole CI cannot fit in 120 minutes until their cost is cut.
  `.ci/run` now starts the macro's configuration on every core, and the demodulator's once no more than
  half the cores run ngspice, so that the extracted frames fill the cores that the macro's last runs
  leave idle. Profiling then showed that device loading takes about 90% of a frame, so the cost follows
  the device count. With the comparator's sources on wider fingers, reltol 3e-3 and the job counts in
  the README, a clean-clone CI run on this machine finished in 37 minutes and 280 CPU minutes.

- **The extracted demodulator made every macro frame 1.6 times as long.** Magic writes each resistor
  segment and each MOS finger as its own device, 114 rhigh segments and 40 MOS with six shorted
  dummies, and the 114 resistor bodies as floating nets. A 3 us slice of rf_decode at tt and -6 dBm
  took 73 s against 47 s on the schematic, with two runs on the machine. The macro's configuration now simulates that extraction
  reduced by ``haawakefront.reduce``. Shorted dummies are dropped, parallel fingers become one device
  with their widths and junction areas added, and each resistor chain is cut into pieces that double
  in size from each end (the averaging resistor's 90 segments into 11). Every wiring capacitor is
  kept, and one on a merged inner node is shared between the piece's ends by its position. The same
  slice took 58 to 61 s with four to eight runs on the machine, where the schematic took 47 to 51 s,
  and FILT and ENV moved by 0.07% and 0.15% against Magic's netlist.

  Two earlier cuts were dropped. Merging each chain whole put half of the averaging resistor's
  0.5 pF of distributed capacitance straight onto div2, and DOUT edges of the demodulator frame at tt
  moved by up to 10 ns against Magic's netlist. Keeping only the end segments moved FILT by 1.1% in the
  slice. With the doubling pieces, the largest DOUT edge difference in the demodulator frame at tt was
  1.6 ns at an RF peak of 1.1 V and 0.9 ns at 2.4 V in scratch runs at the 90 ps step, and 4.9 ns and
  1.6 ns at the 100 ps step with KLU (``make reduction``).
- **The demodulator alone ran over 20 CPU minutes a frame on the reduced netlist.** demod_mc ran with
  ngspice's default solver. With KLU, as the demodulator's own frame benches already used, the same
  frame took 4.1 CPU minutes. In the whole macro KLU made no difference in the 3 us slice.
- **Start-up bench at slow stopped at 76 us once the bias loads were real.** startup and ldo_dc loaded
  ib_dem, and ldo_dc also ib_por, with 100 kohm resistors. With the consumers' diode-connected PMOS
  inputs in their place, the slow start-up run stopped with "timestep too small" on VRECT while the
  rail ramped. The 10 fF wire loads that the top level puts on ib_dem and ib_por are now in both
  benches too, and every corner runs (reference_startup 2.2 us at tt, 3.7 us at slow, 4.0 us at fast).

- **CI over its CPU budget (second attempt, open).** A clean-clone CI run with the reduced demodulator
  in the macro, the 100 ps step, KLU and no more ngspice runs than cores took 267.9 CPU minutes, against
  280 in the first attempt (finger widths, reltol and job counts) with the schematic demodulator. Every
  run is now under 30 CPU minutes. The per-run figures of the first attempt were ngspice's elapsed
  times, which grow with the load: its CI had up to 17 ngspice runs on the eight cores. The per-run
  figures now come from ps. In a 3 us slice, eleven runs on the eight cores took 7% more CPU time each
  than seven. The seven rf_decode frames still take 160 CPU minutes.
  The next cuts are in the circuits: the reference, LDO and POR hold 61 of the macro's 95 MOS, and the
  demodulator's averaging resistor is 90 of its 114 extracted segments.
- **CI over its CPU budget (third attempt, met).** The demodulator's configuration now simulates the
  reduced extraction, as the macro's benches do, through the sign-off command's own 'extracted' key,
  which checks that netlist against the schematic and against Magic's capacitance. Its seven frames
  went from 6.0 to 7.1 CPU minutes each to 3.4 to 3.9. rf_decode now stops 2 us after its last notch
  ends instead of 3.5 us, which leaves time for DOUT's last rise. A clean-clone CI run of 8fa6708 took
  245.5 CPU minutes (macro 218.3, demodulator 27.2) and 52 minutes of wall time. Grounding the
  extraction's smallest coupling capacitors was also tried in scratch runs: 709 of the reduced
  netlist's 1,271 capacitors are under 0.05 fF and hold 0.4% of its capacitance. Timings on the loaded
  machine scattered by 15% between repeats, and grounding every coupling under 0.2 fF made the
  operating point fail, so it was not taken further.
- **Comparator samples stopped on the reference.** Once the bench held the comparator alone, without
  the idle demodulator that had carried its subcircuit in, one of the 30 mismatch samples stopped with a
  timestep too small on the reference's power-down inverter at a 50 ns step, and two on VRECT at 20 ns.
  VRECT sat behind 100 ohm with no store. With the macro's 0.6 nF store on VRECT and the 20 ns step,
  all 30 run (offset 3 sigma -5.2 to +5.2 mV, hysteresis 28.1 to 33.7 mV).

- **The isolbox junction stopped the power-down operating point.** With PD high at 0 C, ngspice found
  no operating point at tt and slow ("timestep too small" on the isolbox's inner diode of the
  multiplier's first device), so pdown and quiescent printed no figure. Both decks now add 1 Tohm from
  every node to ground (rshunt), which lets the operating point converge and adds at most a few pA a
  node; powerdown_current reads 11 to 88 nA over the corners and quiescent_current 2.29 uA.
- **Device voltages read before the blocks regulated.** The device bench's carrier case started with
  VLDO and the reference empty and ran 3 us, so its 100% notch met blocks that were still waking. A
  start from an operating point with the rail held by .ic was tried first, to save the wake-up. The
  operating point failed (gmin and source stepping), and ngspice's transient fallback left VLDO at
  0.85 V and RST_N low at tt. The deck now holds PD high for 2 us under the carrier, releases it and
  places the notch 11 us later, and the bench fails unless VLDO is within 5% of 1.1 V and RST_N is
  high when the notch starts. At 65 ps a 16 us run took 12.9 CPU minutes at tt (signoff sim). At the frame
  benches' 100 ps it took 7.6, gave the same device maxima and put the lowest well 23 mV lower, which
  errs on the safe side, so the deck uses 100 ps.
- **pdown found no operating point at ss MOS with bcs passives and 27 C.** Every node came out NaN with
  the default solver and with KLU at reltol 1e-4, so the crossing printed no figure. KLU at reltol
  1e-3 converges at every corner and crossing at 0, 27 and 70 C and agrees with reltol 1e-4 to 0.1%
  where that converges. Alone it settled on a false state with the rail at 0 V and 180 mA in one
  mismatch sample, so the deck also gives the rail a nodeset. A 1e11 rshunt converged too but added
  1.5 nA, and was not used.
- **CI over its CPU budget (fourth attempt).** The clean-clone run of 8d35a93 took 332.0 CPU minutes.
  In a 3 us slice of the +10 dBm frame, 81% of the time went into loading the devices and 10% into
  factoring the matrix, and the iteration count barely moved with reltol, vntol, abstol or bypass.
  The reduction now takes couplings under 0.1 fF between two nets to ground at both ends, merges
  parallel MIM capacitors, and cuts each resistor chain into five pieces. With the first two steps the
  slice ran 72.5 s against 80.0 s, and ENV, FILT, AVG and the rail moved by under 0.04%. The five
  pieces then took the demodulator frame at tt from 248 s to 215 s. Grounding couplings
  under 0.2 fF had made an operating point fail in an earlier try; at 0.1 fF pdown converges at every
  corner at 0 and 70 C.
  The clean-clone CI run of d6f85bf then took 273.4 CPU minutes in 49.9 minutes of wall time, with
  no run above 24.8.
- **CI over its CPU budget on a slower machine (fifth attempt).** A second clean-clone run of the same
  code took 307.9 CPU minutes. Eight runs of a 2 us rf_decode slice at once took 34.4 to 37.3 CPU
  seconds against 33.3 for one alone, so sharing the cores costs about 5%, and the rest came from
  the machine itself, whose speed moves from day to day (37.4 s for the same slice alone later).
  The seven locked frame runs are held at 100 ps because of the match and the multiplier, so the
  benches of the demodulator alone moved to a 150 ps step. Against 100 ps, in scratch runs of the
  demodulator frame's deck at slow with a 1.1 V peak and at fast with 2.4 V, it moved no DOUT edge
  by more than 0.36 ns and took a third less CPU time, and ENV and FILT in a 4 us slice stayed within 0.25% of a 45 ps run. At 200 ps
  the frames took half the time but moved DOUT edges by up to 0.9 ns and ENV by 1%, which the
  benches do not use. The clean-clone CI run of bffc5dc then took 241.7 CPU minutes in 46.1 minutes
  of wall time, with no run above 23.6, and every row gave the figures of the run before it to
  within 1 ns.
- **AVG at 0.8 of FILT, first threshold attempt.** To trip on a notch 26% deep at the pin, FILT was
  lowered to 0.25 of ENV with AVG's tap kept at 0.2 (XRa 375 kohm, XRb 25 kohm, drawn with two half
  units). The demodulator frame widened every pulse, by 0.4 us at an RF peak of 1.1 V at every corner
  and by 0.32 us in demod_cw at slow. A probe of the slow frame showed the cause. The peak hold sits 8%
  above ENV, so during the precharge AVG followed ptap at 0.86 of FILT, and FILT under carrier cleared
  the upper trip point by about 1 mV. The comparator then rose late. The attempt is not in the design.
  A threshold that trips at +10 dBm must also keep the window's half, 18 mV, clear of FILT under
  carrier at the -6 dBm level, where FILT is only 0.14 V at slow.
- **AVG at 0.77 of FILT with ptap matched, second threshold attempt.** FILT was kept at 0.3 of ENV
  and AVG's tap raised to 0.232 (XRb 34 kohm, XRc 116 kohm), with ptap at 0.215 of the peak so that
  it meets div2 under carrier. The demodulator frames decoded within 0.17 to 0.24 us and demod_cw
  within 0.257 us at slow, but the demodulator alone at the +10 dBm pin level (2.14 V, 26% deep) lost
  the delimiter and data-0 at tt and slow and both data pulses at fast. A 26% notch at the pin leaves
  FILT only about 22% down, because ENV carries a 0.2 V offset from XD1's clamp to VLDO.
- **AVG at 0.81 of FILT with half the window, third attempt.** XMh at half a finger halves K to 1/12
  (hysteresis 15.0 to 18.8 mV over 30 samples at tt), and AVG's tap went to 0.243 of ENV. data-1 then
  came out within 0.15 us at every corner in the shallow case, but the delimiter ended 2.6 to 5.7 us
  early and data-0 0.3 to 0.8 us early. During the precharge AVG follows ptap, and the peak hold
  decays through the 12.5 us delimiter with its 40 us time constant, more than the notch is deep.
- **Precharge opened during a notch, fourth attempt.** XMfz, in series with XMsw and driven by the
  comparator's o2, opens the precharge while a notch is flagged, so AVG holds on XCavg. The shallow
  case then decoded at fast (0.095 us) but still lost the delimiter's end at tt (11.7 us) and slow
  (8.8 us). demod_cw at slow widened to 0.330 us, over the 0.3 us limit, against 0.280 us in the
  third attempt. XMfz's gate on o2, which only XMl's 200 nA pulls up, is the likely cause.
- **AVG short of its level at the first delimiter, fifth attempt (schematic).** With AVG at 0.84 of
  FILT and a 50 kohm filter resistor the shallow case still lost the delimiter's first 4.5 us at
  slow. A probe showed AVG at 0.289 V when the delimiter came, 2 us after RST_N in the demodulator's
  short frame, against its 0.375 V level, because the precharge had not yet brought it up. In the
  macro the first command comes 9.7 us or more after RST_N, so the shallow case now runs as
  demod_top, whose delimiter falls 9.5 us after RST_N. demod_cw widened to 0.366 us.
- **Both ends 0.3 us out, sixth attempt (schematic).** AVG at 0.81 of FILT, K at 1/12 and XMfz driven
  by DOUT decoded demod_top at every corner, but its data pulses came out 0.3 us short (0.26 to
  0.34 us of error), because the fall crosses near the bottom of a notch only 22% deep at FILT, and
  demod_cw was 0.311 us wide, because the rise out of a 100% notch crosses 0.83 of FILT.
- **Seventh attempt, the design.** Halving XRf to 50 kohm lets FILT settle sooner after both edges,
  which narrows both errors. On the reduced extraction the demodulator frames decode within 0.206 to
  0.239 us, demod_cw within 0.298 us at slow and demod_top within 0.061 to 0.075 us at every corner
  (signoff sim, branch threshold). DRC and LVS pass on its layout. The whole macro on it decodes the
  rf_decode frame with 80% notches at +10 dBm at tt, slow and fast within 0.043 to 0.090 us, and at
  0 and +5 dBm at fast within 0.166 and 0.090 us (``make top_span``), -6 dBm at slow within
  0.155 us and +10 dBm with 100% notches at fast within 0.142 us (signoff sim). The wake-in-a-notch
  case at +10 dBm on a 2.8 V rail decodes at tt but with 0.375 us of width error, and at slow its
  operating point fails. It is the design, with demod_cw 2 ns inside its limit and the wake case
  open.
- **quiescent found no way through its start at slow.** While the new reduction was checked, the
  quiescent bench stopped at slow with "timestep too small" on the multiplier's isolbox diode at
  14 us, and it did so on the previous reduced netlist too. Its row is stated at typical only, where
  it runs, so the slow case is not mended.
- **The probe's measurements failed at the end of the run.** ngspice runs .meas lines once more when
  the deck ends, and then on the linearized plot, which lacks v(rf). The rf_decode deck returns to
  the full-resolution plot (setplot tran1) before it ends.
- **The window run's first levels missed the top of the span.** Peak holds started at 1.2 to 3.0 V
  let go at ptap 0.055 to 0.29 V, short of the +10 dBm level, because they decay with about 47 us
  while the switch holds on for 25 to 60 us. Starts of 1.7 to 3.3 V reach 0.093 to 0.375 V at tt.
  At fast the windows run some 55 us and the levels still stay under 0.13 V, so the +10 dBm window
  there is extrapolated.
- **Window columns collided.** measure.load_table keeps what follows a name's last dot, so
  v(x1.ptap) and v(x2.ptap) read as one column. The window deck writes flat names.
- **The model's pin sits low at mid depths.** A scratch run of the front deck with 50% notches at tt gave the pin 0.78,
  0.87 and 0.86 of the carrier at -6, 0 and +10 dBm, where the straight line through zero, the 80%
  notch and the carrier gives 0.57, 0.70 and 0.83. It only moves where FILT crosses during a notch
  edge, about 70 ns an edge at 0.2 us edges, and was mended with a held 50% notch in each power step of
  the front run (about 0.7 CPU minutes a corner), through which the pin now follows a monotone cubic.
  The 0.2 us of carrier between the two notches does not fully restore the rail at the top of the
  span (2.784 V under carrier, 2.632 V at the end of the 80% notch and 2.701 V at the end of the 50%
  one at +10 dBm and tt), so the 50% level may read a little low there; a longer gap was not tried.
- **The window run froze AVG once XMfz followed DOUT.** Without a carrier FILT sits near zero, so the
  comparator flags a notch as soon as RST_N rises, DOUT falls and XMfz opens the precharge. The
  window fit then read AVG standing still. Each of the run's five demodulators now has its DOUT held
  at VLDO, as between notches under a carrier, and the model steps AVG and the comparator together,
  so that its precharge stops while it flags a notch.
- **Wake inside a notch at +10 dBm (eighth attempt, not in the design).** On the seventh attempt the
  command after a wake whose RST_N rises inside a 12.5 us notch comes out 0.375 us off at tt, and its
  delimiter is found 2.28 us late at slow (wake_pulse deck at +10 dBm on a 2.8 V rail, doc/top_span.rst).
  The peak hold has only seen the notch, and after it XD3 charges the 10 pF hold slowly, so ptap and
  AVG are still 15% low when the command comes. XMsw 2 and 4 um wide left the delimiter 0.37 to 0.39 us short at tt,
  since AVG already follows ptap to within 2 mV.
  XD3 at 2 um decodes both corners within 0.155 us, but in demodulator-alone runs at tt, slow and fast
  the held peak stood 8 to 18% higher against ENV after 6.9 us of carrier, so ptap has to be re-tapped, and the layout and
  every frame done again. The design before the threshold change decoded nothing after reset in
  the same runs. In scratch 30 us CW runs of the demodulator frame's deck (1.1 to 2.14 V at tt, slow and fast),
  ptap settles at 1.05 to 1.08 of div2 with the 0.4 um XD3 and at 1.12 to 1.20 with 2 um, so the
  wider device also widens the spread over power and corner. At slow ptap needs about 20 us to
  settle against AVG's capacitor, much longer than the divider's 1.9 us, which points at XMsw's
  on-resistance with its gate at pre.
- **The wake deck found no operating point at slow on a 2.8 V rail.** With PD high at ss MOS and
  0 C, gmin and source stepping failed. The recorded slow runs start from an empty macro with the
  rail set by ``.ic`` and ``uic``, as rf_decode starts; the CI case at tt and -6 dBm still starts
  from its operating point.

