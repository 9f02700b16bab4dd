Design review
=============

The plan was reviewed before design work by reading the specification, the plan and the locked
limits, and working concrete cases through it by hand. Nothing was simulated in the review itself.
Each finding below was fixed in the plan or the circuit, and no limit was eased. The last column names
the bench, row or test that now covers the case. A run named there is a row of the
sign-off configuration unless it says otherwise, and its present result is in the README's table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Multiplier n-wells tied to the anode forward-bias the drain junction in every reverse
       half-cycle, passing tens of uA to the substrate, so the rail cannot reach 1.8 V at -6 dBm.
     - Each n-well is tied to its own cathode (gate-drain node). Junction areas are given.
     - rf_decode at slow, -6 dBm (decode_low, ldo_low)
   * - R2
     - high
     - The doubler's envelope spans about 0.6 to 1.9 V over the input span, so the trip level
       leaves a PMOS pair's input range on a 1.045 V supply at +10 dBm.
     - An rhigh divider scales ENV into the comparator's range and sets its fall time. The
       comparator has a PMOS input pair.
     - comparator bench at the FILT levels of both span ends; rf_decode decode_high
       and decode_sensitivity
   * - R3
     - high
     - The averaging node drifts over the frame and +10 dBm edges are compressed by the
       multiplier and clamp, so pulse widths miss 0.3 us.
     - Averaging time constant of at least 100 us with a tap for the frame mean; 0.2 us notch
       edges; budget terms for drift and compression.
     - rf_decode pulse_low and pulse_high; model_pulse and model_agreement
       (model not built yet)
   * - R4
     - high
     - A reference resting on one threshold moves 3.7 to 7.5% at the corners, so VLDO leaves
       its 5% window before any offset or ripple.
     - VREF rests on a difference of two thresholds; VREF is printed by the LDO bench.
     - ldo_dc (prints VREF); ldo_mismatch; ldo_low and ldo_high; ldo_skew
   * - R5
     - high
     - +10 dBm notches step the rail by about 0.15 V within 0.5 us; with a supply gain near 1
       above the loop bandwidth VLDO moves by about 11%.
     - Capacitor from the pass gate to VRECT; rail steps in the ripple budget.
     - ldo_loop (0.3 V, 0.2 us rail step); ldo_high
   * - R6
     - high
     - Breaking the LDO loop at the pass gate removes the Miller and gate load from the
       amplifier output and misreads the phase margin.
     - Double injection at the divider node with loading kept, checked by a load step.
     - ldo_loop (ldo_stability)
   * - R7
     - medium
     - A demodulator that becomes valid only at 24 us still passed the wake row, which was taken
       from VLDO and RST_N alone.
     - Delimiter edge at 19.5 us after release; the delimiter width is judged like every pulse;
       t_wake includes DOUT agreeing with the carrier.
     - wake_low and wake_high; the late-valid demodulator case of the
       measurement's tests
   * - R8
     - medium
     - PD had no path to the POR, so a 3 us PD pulse left RST_N high while the comparator ran
       unbiased.
     - PD port on the POR with hv pull-downs on RST_N and the delay node.
     - startup bench, PD pulse case (rst_pulse_low)
   * - R9
     - medium
     - A 2.6 V clamp knee reaches 2.97 to 3.05 V at slow and cold with 2 mA, and leaks about
       70 nA at 1.8 V at fast and hot.
     - Knee near 2.5 V at typical, shunt overdrive at most 0.1 V for 2 mA at slow.
     - rail_high at slow; pdown at fast, 0 and 70 C
   * - R10
     - medium
     - One rf_decode run and the whole CI exceeded their time-outs by the plan's own estimate.
     - Payload cut to 1 0; rf_decode time-out 75 minutes; faults on short benches only.
     - CPU time of each bench in the README's results; CI wall time

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - At -6 dBm a running tag takes 274 pC from the rail during a 24.9 us low stretch of the
       frame. A bench whose rail starts charged to an unstated, high level can pass on stored
       charge while a real tag browns out.
     - Every rf_decode run starts the rail at 1.8 V, the lowest level the multiplier is budgeted to
       hold when loaded, with the rest of the macro empty. The multiplier must then carry the load
       and recharge the store during the frame. In the sign-off run the rail climbs from 1.8 V to
       2.51 V at tt and 2.67 V at slow during the -6 dBm frame with the macro running, so it ends
       held by the clamp and not by the load.
     - rf_decode, every row (rail starts at 1.8 V)
   * - C2
     - high
     - If RST_N rises inside a notch, a precharge that copies the averaging tap sets AVG near zero,
       and with a 100 us time constant the next delimiter is lost.
     - AVG is precharged from a passive peak hold of the envelope (10 pF, 40 us), tapped like FILT,
       which lasts through a 12.5 us delimiter. Once the tap moved to 0.2 of the peak (V5) the case
       failed again: the peak was held from a carrier still weak 2.5 us after PD release. The
       precharge switch now stays on for 20 to 25 us after RST_N rises (an RC of 13.6 Mohm and
       2.5 pF on its gate), longer than a delimiter and the peak hold's settling after it, and AVG
       averages again after that.
     - wake_pulse_decode and wake_pulse_width (own rows, typical)
   * - C3
     - high
     - VREF rests on Vsg(hv) - Vsg(lv). The kit's ss and ff move both together, but lv and hv come
       from separate process steps and can move apart. With lv and hv skewed apart VLDO moves 21 to 22%.
     - None in the design yet. Three bandgap cores were tried in scratch decks (see V9). The case is
       kept as a row.
     - ldo_skew (own row, typical, failing and listed in signoff/pending)

Review of the first landing
---------------------------

The landed netlists, benches and pending list were read, a clean clone's CI was run, and short runs of
the whole macro at the span's ends were made. The findings below went into the next work.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - high
     - The nine locked frame rows gave no reason, and their bench has no rail supply, so the sign-off
       command would not run them over corners of different rails. Own stand-in rows judged them.
     - The locked rows now carry their reason and run at every corner. The stand-ins were removed.
     - decode_low, decode_high, pulse_low, pulse_high, ldo_low, ldo_high, rail_high, wake_low,
       wake_high
   * - V2
     - high
     - At slow and +10 dBm the clamp holds the rail near 2.9 V at power-down release. The reference's
       kick ended before node t was charged, VREF took about 33 us and the frame was lost. The start-up
       bench ran each corner at its own rail only, so no block bench met slow process on a high rail.
     - The kick now ends only once both ng and t are up. The start-up bench also releases PD on a rail
       already at 3.0 V at every corner.
     - reference_startup (both cases, every corner); decode_high, pulse_high, ldo_high and wake_high
       at slow; the planted start-up fault
   * - V3
     - high
     - At +10 dBm the doubler's node ac swung from -0.74 to +3.5 V with ENV at 2.84 V, so both doubler
       devices saw about 3.5 V, and no row read a device voltage.
     - A 73 fF capacitor from ac to ground halves the carrier at the doubler, and the clamp device XD1 now clamps ac to VLDO. The doubler devices see at most about 1.5 V. The match's load-side capacitor was re-tuned for the new load, and the divider was halved to keep the -6 dBm pulse width at slow.
     - device_voltages bench, own rows device_hv_* and device_lv_* at every corner, held to the ratings of the SG13G2 Process Specification, sections 2.1, 2.2, 2.4 and 2.5
   * - V4
     - high
     - CI took 375 CPU minutes, and the extracted demodulator, its own configuration and the model add
       to it. Eight whole-macro mismatch frames cost 110 CPU minutes.
     - Macro frame benches at a 100 ps step limit and demodulator-alone benches at 150 ps, checked
       against 45 ps on demodulator frames and a 3 us slice of the macro, reltol 3e-3 and KLU. Mismatch frames run the demodulator alone on a DC-fed
       VLDO. The comparator's current sources use 1.8 um fingers. The macro's benches simulate the
       demodulator's extraction reduced by haawakefront.reduce, checked against Magic's netlist by
       ``make reduction``; the demodulator's own configuration simulates that reduced netlist too.
       CI runs no more ngspice jobs than there are cores. A clean-clone CI run of bffc5dc took 241.7
       CPU minutes and 46 minutes of wall time, with every run under 24.
     - CPU minutes of every bench in the README, from the CI run
   * - V5
     - high
     - AVG under long CW settles at 0.2 of ENV, above its precharged level. At slow, +10 dBm and
       VLDO 1.045 V that is above the PMOS pair's input range, and no frame bench ran long enough to
       show it. 80% depth at +10 dBm was never run on transistors.
     - The precharge tap now sets AVG at 0.2 of the peak, the level it settles at under CW. At slow the comparator inputs stay between 0.015 and 0.57 V at both span ends, inside the pair's range.
     - demod_cw_decode and demod_cw_pulse (own rows, slow, AVG started at its CW level, 100% depth); demod_frame at 80% depth and an RF peak of 2.4 V at every corner; comparator bench with AVG at its CW level
   * - V6
     - medium
     - The crossings that the specification asks for (slow and cold at a high rail, fast and hot at
       1.5 V, passives against transistors) were not run.
     - Each supply block's shortest bench and the comparator bench run once at each crossing, by
       ``make crossings``.
     - doc/crossings.rst (outside CI)
   * - V7
     - medium
     - The multiplier's first n-well swung to -0.7 V at -6 dBm and about -1.25 V at +10 dBm, and the
       doubler's ac node to -0.7 V, forward-biasing junctions to the substrate. PSP has no substrate
       terminal, so no run showed it.
     - The multiplier's first diode is an NMOS in an isolated p-well on VSS, with the kit's isolbox
       junctions in the netlist and its n-ring on VRECT. The doubler clamp holds ac above ground while
       VLDO is up; while VLDO is down ac still reaches about -0.9 V, so the clamp XD1 is drawn in a
       deep n-well tub with its ring on VLDO and its p-well tied to VSS through a 6 kohm rhigh. The
       sign-off LVS refuses an isolbox in a drawn cell's schematic, so that tub's junctions are in
       neither netlist; the p-well's own net lets LVS catch a missing tub (planted layout fault).
     - device_well_forward (own row, every corner) and device_isolated_well; demod_layout_tub_missing
   * - V8
     - medium
     - The quiescent bench held PD low from the start, so the reference started only through ngspice's
       transient fallback. The planted start-up fault or a direct operating point would have passed
       the 6 uA row with the macro off.
     - The bench releases PD with an edge through 10 kohm, and prints no figure unless RST_N is high
       and VLDO is within 5% of 1.1 V.
     - quiescent_current
   * - V9
     - medium
     - With lv fast against hv slow VREF rises about 22%, and VLDO reaches about 1.35 V, over the
       thin-oxide rating of every device on VLDO.
     - None in the design yet. Three bandgap cores on the kit's pnpMPA were tried in scratch decks. All
       held VLDO within 0.5% under every skew. The first started too slowly, the second fails a fast
       rail step, and the third holds that step except at slow and has not yet been run over mismatch
       or in the macro. They are described in the design failures notes.
     - ldo_skew (own row, typical)

Model cases
-----------

The model (haawakefront.model, run by the model bench and by ``make sweep``) was given the cases that
the transistor frames cannot afford. Its figures are in the README and the datasheet, each with its
run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - high
     - AVG drifts over a long frame once the precharge window closes, moving the trip point between
       the first and the last pulse.
     - The model follows AVG through the precharge window and then with its 100 us averaging, over the
       whole rf_decode frame, and reports the first and the last pulse's width error at every point.
     - model bench (sweep.txt in its run folder), doc/sweep/sweep_*.txt (``make sweep``)
   * - M2
     - medium
     - Notch edges at the slowest the air interface allows (0.33 Tari) move both crossings of a notch.
     - The edge-time curve runs the model with 10-90% edges of 0.2, 0.5, 1.0, 1.5 and 2.06 us at -6,
       0 and +10 dBm and both depths.
     - doc/sweep/edges_*.txt (``make sweep``, model only)
   * - M3
     - medium
     - At the low end of the span the comparator's own noise could flip a decision.
     - The comparator's input-referred noise comes from .noise and is reported as an estimate, with
       the smallest distance of FILT's steady levels from a trip point over the span in units of it.
     - model bench notes (noise and margin); decode_sensitivity at -9 dBm on transistors
   * - M4
     - high
     - Found by the model: at the top of the span the multiplier and clamp hold RF at the pin, so an
       80% notch at the source is only about 30% deep at the pin at +10 dBm. AVG, at 0.2 of the held
       peak, then sits near FILT's notch level. In the recorded sweep 80% notches are lost from +5 dBm
       up at fast, and at tt and slow only past +10 dBm (from +11 and +13 dBm).
     - None in the design yet. The threshold would have to sit nearer FILT's carrier level (about
       0.85 of it) for both depths, which moves every pulse's crossing; it is listed as unmet.
     - model_decode and model_pulse (listed in signoff/pending with their figures)

Review of the corners-and-layout landing
----------------------------------------

The landed design was read with a clean clone's CI run, held-out whole-macro frames and short block
runs. The findings below concern states that combine the conditions of the binding rows: a strong
field with the LDO's real load, a strong field in power-down, and the crossings of passives against
MOS. The demodulator's findings at the top of the span (80% depth at +10 dBm, the precharge window
against input power, and notch edge times) go to its next change, and the model rows that they move
stay in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W2
     - high
     - The loop bench ran each corner at its own rail (1.5 V at slow) with 100 kohm stand-ins for the
       bias inputs and no demodulator. At +10 dBm the rail sits at the clamp and the demodulator draws
       several uA more from VLDO, and the loop gain grows with the load. On a 3.0 V rail with that draw
       the margin fell to 42.7 deg at slow.
     - The bench judges every state from 1.5 to 3.0 V with and without the demodulator's largest
       measured draw (6.7 uA), the bias inputs as their own devices, and prints the worst with its
       state, where it also takes the load and rail steps. The PI resistor went from 2.5 to 1.9 Mohm
       and its capacitor from 2.5 to 3.3 pF. The worst state, 3.0 V with the full draw, now has 62.9
       deg at slow.
     - ldo_stability (every corner, worst state printed); demod_draw (signoff sim); ldo_low, ldo_high, wake_low and
       wake_high; ldo_loop at the crossings
   * - W3
     - medium
     - In power-down under a strong carrier the doubler still draws its charge from VLDO through
       XD1, and nothing sources VLDO then. VLDO settled near -0.3 V and every n-well on VLDO sat at
       the forward-bias limit. No bench ran power-down with a carrier.
     - xsvl in the LDO, an hv NMOS gated by PD, holds VLDO at VSS in power-down. In the device bench
       VLDO stays between -6.2 and +67 mV under the +10 dBm carrier with PD high.
     - device_carrier's power-down state in the device_voltages bench (device_well_forward,
       device_isolated_well and the voltage rows, every corner); powerdown_current
   * - W5
     - medium
     - With ff MOS, wcs passives, 70 C and a 1.8 V rail, pdown read 280 nA, nearly all of it the
       clamp, and the crossings ran that case at 27 C only. Over 30 mismatch samples it reached
       316.7 nA, over the limit.
     - The shunt is now 400 um wide at the rated 0.6 um length, where DIBL is lower, with the knee
       kept. That case reads 145.6 nA, with 160.7 nA in the worst of 30 samples. Power-down keeps more
       than a fifth of its limit spare at every corner and crossing, at 0 and 70 C. At ss MOS with
       bcs passives the knee sits above 3.0 V, before and after the change. That case is not mended
       and is listed in signoff/pending.
     - doc/crossings.rst (``make crossings``: pdown at 0 and 70 C at both crossings of passives
       against MOS, 30 mismatch samples at the worst one, the clamp bench at every crossing);
       powerdown_current; rail_high; the clamp bench
   * - W7
     - low
     - The device bench's running case started with VLDO and the reference empty and ran 3 us, so its
       100% notch met the blocks before they regulated.
     - The deck releases PD 2 us into the carrier and places the notch 11 us later. The bench fails
       unless VLDO is within 5% of 1.1 V and RST_N is high when the notch starts.
     - device_carrier's running state in the device_voltages bench, every corner

Review of the top of the span
-----------------------------

The demodulator's findings of the same review were taken up next. We measured the failure in the
whole macro first, then tried seven threshold changes, and the seventh is the design. It holds both
ends of the span in the macro, but not the wake inside a notch at +10 dBm, so W4 stays open.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - high
     - With 80% notches at the source the whole macro lost every pulse after the delimiter at
       +10 dBm at tt, slow and fast, and at +5 dBm at fast. The pin's notch is 26 to 29% deep at
       +10 dBm, FILT falls only from 0.42 to 0.28 V, and the delimiter drew AVG down by 8 to 23%
       while the precharge followed the decaying peak hold. The model decoded the frame at tt and
       slow, because it did not follow AVG down through the delimiter.
     - AVG at 0.81 of FILT with ptap matched to div2, the comparator's window halved, the filter
       resistor halved, and XMfz, driven by DOUT, opens the precharge while a notch is flagged. The
       macro decodes every 80% frame at the top of the span within 0.166 us. The model steps AVG
       and the comparator together, so its precharge stops in a notch as the circuit's does, and
       its pin level runs through held 80% and 50% notches.
     - ``make top_span`` (doc/top_span.rst); demod_top_span_decode and demod_top_span_pulse at every
       corner; model_decode, model_pulse and model_agreement at every corner
   * - W4
     - medium
     - XMsw's source is ptap, so the precharge window shortens as the field rises. With RST_N rising
       inside a notch at +10 dBm, the peak hold has only seen the notch, and AVG is still 15% low
       when the next command comes 3.5 us after it.
     - The window is long enough at every power (28 us at +10 dBm and 44 us at -6 dBm at tt, 24 and
       35 us at fast, 33 and 51 us at slow, the model bench's window run). The wake inside a notch
       at +10 dBm is not met (0.375 us at tt, the delimiter found 2.28 us late at slow). A 2 um XD3
       decodes it within 0.155 us at both corners, but it lifts the held peak by a tenth, so the tap
       must be moved and every frame run again. Not in the design yet.
     - wake_pulse_decode and wake_pulse_width at -6 dBm; the recorded wake runs at +10 dBm in
       doc/top_span.rst; precharge_window_w4 in signoff/pending
   * - W6
     - medium
     - Notch edges up to the air interface's slowest give width errors and bit errors in the model.
     - Not mended. ``make sweep`` on the present model decodes every power from -15 to +15 dBm at
       0.2 us edges at every corner. The width error grows with edge time and passes 0.3 us from
       1 us edges; at slow, 0 dBm, 80% depth and 2.06 us edges (0.33 Tari) the model loses 5 bits.
     - doc/sweep edge tables (``make sweep``); slow_edges in signoff/pending

Review of the LDO at the crossings
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - X1
     - high
     - ff MOS, wcs passives, 70 C: VLDO 5.8% and 6.2% off in both frames, because VREF's
       diode-connected lv PMOS left saturation.
     - A follower holds its drain lower. reference_loop shows the new loop's margin.
     - doc/crossings.rst; reference_stability; ldo_low, ldo_high
