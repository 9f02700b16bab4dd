Design review
=============

The plan was reviewed before design work by reading the specification, the plan and the locked
limits, and working concrete cases through it by hand. Nothing was simulated in the review itself.
Each finding below was fixed in the plan or the circuit, and no limit was eased. The last column names
the bench, row or test that now covers the case. A run named there is a row of the
sign-off configuration unless it says otherwise, and its present result is in the README's table. The
locked frame rows are run through their stand-in rows, which hold the same limits at every corner.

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
     - rf_decode at slow, -6 dBm (decode_low_stand_in, ldo_low_stand_in)
   * - R2
     - high
     - The doubler's envelope spans about 0.6 to 1.9 V over the input span, so the trip level
       leaves a PMOS pair's input range on a 1.045 V supply at +10 dBm.
     - An rhigh divider scales ENV into the comparator's range and sets its fall time. The
       comparator has a PMOS input pair.
     - comparator bench at the FILT levels of both span ends; rf_decode decode_high_stand_in
       and decode_sensitivity
   * - R3
     - high
     - The averaging node drifts over the frame and +10 dBm edges are compressed by the
       multiplier and clamp, so pulse widths miss 0.3 us.
     - Averaging time constant of at least 100 us with a tap for the frame mean; 0.2 us notch
       edges; budget terms for drift and compression.
     - rf_decode pulse_low_stand_in and pulse_high_stand_in; model_pulse and model_agreement
       (model not built yet)
   * - R4
     - high
     - A reference resting on one threshold moves 3.7 to 7.5% at the corners, so VLDO leaves
       its 5% window before any offset or ripple.
     - VREF rests on a difference of two thresholds; VREF is printed by the LDO bench.
     - ldo_dc (prints VREF); ldo_mismatch; ldo_low_stand_in and ldo_high_stand_in; ldo_skew
   * - R5
     - high
     - +10 dBm notches step the rail by about 0.15 V within 0.5 us; with a supply gain near 1
       above the loop bandwidth VLDO moves by about 11%.
     - Capacitor from the pass gate to VRECT; rail steps in the ripple budget.
     - ldo_loop (0.3 V, 0.2 us rail step); ldo_high_stand_in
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
     - wake_low_stand_in and wake_high_stand_in; the late-valid demodulator case of the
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
     - rail_high_stand_in at slow; pdown at fast, 0 and 70 C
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
       which lasts through a 12.5 us delimiter.
     - wake_pulse_decode and wake_pulse_width (own rows, typical)
   * - C3
     - high
     - VREF rests on Vsg(hv) - Vsg(lv). The kit's ss and ff move both together, but lv and hv come
       from separate process steps and can move apart. With lv slow and hv fast VREF moves 21%.
     - None yet. A core that holds under this skew has not been found. The case is kept as a row.
     - ldo_skew (own row, typical, failing and listed in signoff/pending)
