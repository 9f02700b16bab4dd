haawakefront datasheet
======================

haawakefront is an IHP SG13G2 hard macro: the harvesting and downlink front end of a passive UHF tag
for a disposable wearable patch. A 960 MHz carrier from the antenna's match charges a rectified rail
VRECT, which a shunt clamp holds at or below 3.0 V. A self-biased reference and an LDO make the
1.1 V baseband supply VLDO, a power-on reset releases RST_N, and an ASK demodulator turns the
reader's PIE notches into the logic stream DOUT. PD stops the supply blocks, and the wake-up from it
takes at most 20 us.

The demodulator is the macro's own technique. A capacitive attenuator feeds a single-stage doubler
that is separate from the multiplier, and a divider and an RC filter give FILT. An averaging node
AVG, with a time constant of 100 us, gives the moving threshold at 0.81 of FILT's carrier level. On
wake it is precharged from a peak hold, and the precharge is held for a window after RST_N rises
and opened while DOUT flags a notch. A PMOS-input comparator, whose hysteresis is set by a
mirror ratio of 1/12 of its tail, compares FILT with AVG.

::

   50 ohm source --- match --+--> multiplier --> VRECT --+-- clamp
   (bench)          (bench)  |                           +-- C_STORE 0.6 nF
                             |                           +-- reference --VREF, bias--> ldo --> VLDO
                             |   PD ---------------------+------^--------------^-------+      |
                             |                                                         +-> por --> RST_N
                             +--> demod: doubler, divider, filter, averaging node, comparator --> DOUT

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - RF
     - input
     - about 2.1 V peak at +10 dBm
     - carrier from the match
   * - VSS
     - ground
     - 0
     - substrate and RF ground
   * - VRECT
     - supply out
     - 1.5 to 3.0 V
     - rectified rail, C_STORE inside the macro
   * - VLDO
     - supply out
     - 1.1 V
     - baseband supply, held at VSS in power-down
   * - PD
     - input
     - VRECT CMOS
     - 1 = power-down, 0 = run
   * - RST_N
     - output
     - VLDO CMOS
     - 0 = reset
   * - DOUT
     - output
     - VLDO CMOS
     - 1 = carrier, 0 = notch, held at 1 during reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Carrier
     - 960 MHz from a 50 ohm source through a lumped pi match (series 76.4 nH with a Q of 30,
       0.255 pF on the load side)
   * - Input power
     - -6 to +10 dBm
   * - Downlink
     - PIE, Tari 6.25 us, low pulse 3.1 us, 80% or 100% depth, raised-cosine notch edges of 0.2 us
       from 10 to 90%
   * - Baseband load on VLDO
     - 220 kohm and 100 pF
   * - Corners
     - tt: typical MOS and passives, 27 C. slow: ss MOS, wcs passives, 0 C. fast: ff MOS, bcs
       passives, 70 C. Benches that feed the rail from a source use 2.0, 1.5 and 3.0 V.

Electrical characteristics
--------------------------

Every figure comes from the clean-clone CI run of commit fe80e06 (``bash .ci/run``, the "CI run")
unless its row says otherwise. Minimum and maximum are taken over tt, slow and fast, or over the mismatch
samples at tt where the row says so, and typical is tt. "Reduced" marks runs that hold the
demodulator's layout through its reduced extraction with every other block's schematic,
"schematic" runs on schematics alone, and "model" the demodulator model of haawakefront/model.py.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Bit errors, whole macro
     - -6 dBm with 80% notches, +10 dBm with 100% notches
     - 0
     - 0
     - 0
     - 0
     - rf_decode, reduced
   * - Low-pulse width error, whole macro
     - -6 dBm, 80%
     - 0.121 us
     - 0.121 us
     - 0.155 us
     - 0.3 us
     - rf_decode, reduced
   * -
     - +10 dBm, 100%
     - 0.140 us
     - 0.145 us
     - 0.161 us
     - 0.3 us
     - rf_decode, reduced
   * - Bit errors at -9 dBm, 80%
     - tt only
     -
     - 0
     -
     - 0
     - rf_decode, reduced
   * - Bit errors, +10 dBm with 80% notches at the source
     - every corner, and +5 and 0 dBm at fast
     - 0
     - 0
     - 0
     - 0
     - ``make top_span`` (doc/top_span/second_threshold.txt), reduced
   * - Low-pulse width error over mismatch
     - demodulator alone, -6 dBm pin level, 80%, 8 samples
     - 0.202 us
     -
     - 0.260 us
     - 0.3 us
     - demod_mc, reduced
   * - Demodulator alone, width error
     - 1.1 and 2.4 V peak, 80%
     - 0.205 us
     - 0.220 us
     - 0.239 us
     - 0.3 us
     - demod_frame, reduced
   * -
     - 2.14 V peak, 25.8% deep (the macro's pin at +10 dBm)
     - 0.061 us
     - 0.075 us
     - 0.080 us
     - 0.3 us
     - demod_top, reduced
   * -
     - AVG started at its long-CW level, 2.4 V, 100%
     -
     -
     - 0.297 us
     - 0.3 us
     - demod_cw at slow, reduced
   * - Model width error over -6 to +10 dBm
     - 1 dB steps, 80% and 100%, 0.2 us edges
     - 0.090 us
     - 0.096 us
     - 0.114 us
     - 0.3 us
     - model bench
   * - Model against transistors
     - demod_mc frame, pulse by pulse
     - 0.038 us
     - 0.050 us
     - 0.074 us
     - 0.1 us
     - model bench, reduced
   * - Comparator offset, 3 sigma
     - 30 samples
     - -4.6 mV
     -
     - 5.0 mV
     - reported
     - comparator, schematic, CI run
   * - Comparator window, 3 sigma
     - 30 samples
     - 15.5 mV
     -
     - 19.2 mV
     - reported
     - comparator, schematic, CI run
   * - VLDO deviation from 1.1 V, ripple included
     - -6 dBm, 80%
     - 1.00%
     - 1.30%
     - 1.69%
     - 5%
     - rf_decode, reduced
   * -
     - +10 dBm, 100%
     - 1.27%
     - 1.53%
     - 1.90%
     - 5%
     - rf_decode, reduced
   * -
     - both frames at the passives-against-MOS crossings, 0 and 70 C
     - 2.53%
     -
     - 2.93%
     - 5%
     - ``make crossings``, reduced
   * -
     - DC-fed rail, 30 mismatch samples
     - 0.00%
     -
     - 1.77%
     - 5%
     - ldo_dc, schematic
   * - VRECT at +10 dBm
     - 100% notches
     - 2.730 V
     - 2.812 V
     - 2.894 V
     - 3.0 V
     - rf_decode, reduced
   * - Wake-up, PD release to VLDO within 2% and RST_N high
     - -6 dBm
     - 4.26 us
     - 6.26 us
     - 8.79 us
     - 20 us
     - rf_decode, reduced
   * -
     - +10 dBm
     - 4.06 us
     - 6.26 us
     - 9.05 us
     - 20 us
     - rf_decode, reduced
   * - POR release after field-on, empty rail
     - -6 dBm, tt
     -
     - 20.5 us
     -
     - 25 us
     - fieldon, reduced
   * - Reference start-up
     - slow rail ramp and PD release
     - 2.82 us
     - 3.48 us
     - 4.87 us
     - 10 us
     - startup, schematic
   * - Reference follower loop phase margin
     - rail 1.5 to 3.0 V
     - 63.7 deg
     - 65.7 deg
     - 67.4 deg
     - 45 deg
     - reference_loop, schematic
   * - LDO phase margin
     - rail 1.5 to 3.0 V, with and without the demodulator's draw
     - 62.9 deg
     - 65.4 deg
     - 66.1 deg
     - 45 deg
     - ldo_loop, schematic
   * - Quiescent current
     - DC-fed 2.0 V rail, no carrier, less load and clamp
     -
     - 2.38 uA
     -
     - 6 uA
     - quiescent, schematic
   * - Power-down current
     - 1.8 V rail, 0 and 70 C
     - 11.3 nA
     - 17.1 to 28.4 nA
     - 57.4 nA
     - 300 nA
     - pdown, schematic
   * -
     - at the passives-against-MOS crossings, 30 samples at the worst
     -
     -
     - 160.7 nA
     - 300 nA
     - ``make crossings``, schematic
   * - Largest thick-oxide voltage
     - power-down under +10 dBm, running through a notch, release on 3.0 V
     - 3.03 V
     - 3.11 V
     - 3.19 V
     - 3.3 V
     - device_voltages, reduced
   * - Largest thin-oxide voltage
     - the same cases
     - 1.31 V
     - 1.42 V
     - 1.50 V
     - 1.65 V
     - device_voltages, reduced

Curves
------

.. figure:: pw_error_vs_power.png

   Low-pulse width error against input power: the model over -15 to +15 dBm at every corner
   (``make sweep``, doc/sweep) with the rf_decode points of the CI run on transistors.

.. figure:: supplies_vs_power.png

   VRECT and the RF peak at the demodulator's pin against input power, from the model bench's
   front run with 11 uA on the rail (doc/sweep), and VLDO's largest deviation in the rf_decode runs
   of the CI run (reduced).

.. figure:: rf_decode_tt_m6dbm.png

   Wake-up and frame at tt, -6 dBm and 80% depth (rf_decode of the CI run, reduced). PD falls
   at 2 us, RST_N rises 6.3 us later and the delimiter starts at 21.5 us.

.. figure:: comparator_trips.png

   The comparator's trip points against AVG at each corner (the model bench's comparator run,
   schematic).

.. figure:: demod_layout.png

   The demodulator's layout (layout/demod.tcl), 63,367 um2.

Not met
-------

These items are open in signoff/pending, with their best figures.

- The wake inside a notch at +10 dBm. With RST_N rising inside a 12.5 us notch, the next command
  comes out 0.375 us off at tt, and at slow its delimiter is found 2.28 us late. A 2 um XD3 decodes
  both corners within 0.155 us but is not in the design yet.
- Slow notch edges. The model loses 5 bits at slow, 0 dBm and 80% depth with 2.06 us edges
  (0.33 Tari), and its width error passes 0.3 us from 1 us edges. At the frames' 0.2 us edges it
  decodes every power from -15 to +15 dBm.
- The LDO under lv against hv skew: 22.4% at tt with lv fast against hv slow, against 5%.
- The clamp's knee at ss MOS with bcs passives: the rail reaches 3.100 V at 0 C and 3.122 V at 70 C
  in the +10 dBm frame there, against rail_high's 3.0 V.
- The rail in power-down under a +10 dBm carrier reaches 3.187 V at slow, against rail_high's 3.0 V.
- The model's planted fault is not in the configuration yet.
- One slow mismatch sample in 30 of the comparator bench stops at a trip with a too small timestep,
  so its offset and window are not measured (outside CI, which draws those samples at tt only).
