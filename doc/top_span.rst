Demodulator at the top of the span
==================================

The whole macro decodes the rf_decode frame with 80% notches at the source, at +10 dBm at tt, slow
and fast and at 0 and +5 dBm at fast (``make top_span LABEL=...``, five rf_decode runs side by side,
outside CI). The rf_decode deck reads the pin's carrier peak (the highest v(rf) in the window)
under carrier and at the bottom of the delimiter and of the first data-0 notch, and ENV, FILT and AVG in the same windows, so the depth at
the pin is measured, not assumed. Each record is a text table in ``doc/top_span/`` with the command
that made it.

Before the threshold change
---------------------------

``doc/top_span/first_threshold.txt`` holds the design before the change: FILT at 0.3 of ENV and AVG
precharged to 0.2 of the held peak. The runs simulated the schematic blocks with the demodulator's
reduced extraction, before the reduction's chains were cut to five pieces.

.. list-table::
   :header-rows: 1

   * - Corner, power
     - Bit errors
     - Width error (us)
     - Pin depth
     - ENV carrier, notch (V)
     - FILT carrier, data-0 (V)
     - AVG carrier, data-0 (V)
   * - tt, +10 dBm
     - 5
     - 3.100
     - 0.271
     - 1.410, 0.850
     - 0.422, 0.286
     - 0.316, 0.279
   * - slow, +10 dBm
     - 4
     - 3.100
     - 0.259
     - 1.396, 0.842
     - 0.418, 0.284
     - 0.305, 0.282
   * - fast, +10 dBm
     - 5
     - 3.750
     - 0.288
     - 1.406, 0.830
     - 0.422, 0.281
     - 0.321, 0.247
   * - fast, +5 dBm
     - 5
     - 3.207
     - 0.307
     - 1.183, 0.692
     - 0.354, 0.237
     - 0.272, 0.216
   * - fast, 0 dBm
     - 0
     - 1.317
     - 0.445
     - 1.031, 0.513
     - 0.309, 0.174
     - 0.239, 0.189

The runs reproduce the failure of the review. An 80% notch at the source is 26 to 29% deep at the
pin at +10 dBm and 31% at +5 dBm, because the multiplier stops conducting in a notch while the rail
holds. FILT's notch level stays above AVG, which the delimiter draws down by 8 to 23%: during the
precharge AVG follows ptap, and the peak hold decays through the 12.5 us delimiter. Every pulse
after the delimiter is lost. The delimiter itself comes out 8.8 to 10.2 us long at tt and fast and
is not decoded there, and at slow it is the only symbol decoded. At 0 dBm the frame decodes with
1.3 us of width error.

The model bench's front run, which holds the rail through an 80% notch, gives the pin 27.1, 25.8
and 28.8% deep at +10 dBm at tt, slow and fast (signoff sim of the model bench at each corner),
within a tenth of a point of the depths measured here, although it takes half the peak-to-peak
swing where this deck takes the highest value. The model still decodes this frame at tt and
slow, because it does not follow AVG down through the delimiter, so model_decode and model_pulse do
not yet measure it.

The shallowest pin depth, 0.26 at slow, sets the demodulator-alone case that the threshold change
is judged against: an RF peak of 2.14 V at the pin with that depth (rows demod_top_span_decode and
demod_top_span_pulse of the demodulator's configuration). Seven attempts are in the design failures
notes.

Present design
--------------

``doc/top_span/second_threshold.txt`` holds the same runs on the seventh attempt, which is the
design: AVG at 0.81 of FILT (XRb 28.5 kohm, XRc 121.5 kohm), ptap at 0.225 of the peak, the
comparator's window halved (XMh at half a finger), a 50 kohm filter resistor, and XMfz, driven by
DOUT, which opens the precharge while a notch is flagged.

.. list-table::
   :header-rows: 1

   * - Corner, power
     - Bit errors
     - Width error (us)
     - FILT carrier, data-0 (V)
     - AVG carrier, data-0 (V)
   * - tt, +10 dBm
     - 0
     - 0.065
     - 0.423, 0.286
     - 0.358, 0.336
   * - slow, +10 dBm
     - 0
     - 0.043
     - 0.418, 0.285
     - 0.344, 0.330
   * - fast, +10 dBm
     - 0
     - 0.090
     - 0.422, 0.281
     - 0.364, 0.339
   * - fast, +5 dBm
     - 0
     - 0.090
     - 0.355, 0.237
     - 0.308, 0.284
   * - fast, 0 dBm
     - 0
     - 0.166
     - 0.309, 0.174
     - 0.270, 0.240

AVG now sits 45 to 66 mV above FILT's data-0 level, where it sat 2 to 34 mV below it at +5 and
+10 dBm. The pin's depth is unchanged, as the multiplier and clamp set it.

Wake inside a notch at +10 dBm
------------------------------

The wake_pulse deck (RST_N rises inside a 12.5 us notch that began before it, and the next command
starts 3.5 us after that notch ends) was run at +10 dBm and 80% on a DC-fed 2.8 V rail, outside CI.
Each run is the deck of ``signoff sim signoff/haawakefront.toml wake_pulse --at pin_dbm=10 --at
vdd=2.8`` with AVG, ptap, the peak hold, pre, FILT and ENV saved. At slow the deck's operating point
fails with PD high on that rail, so the slow runs start from an empty macro with the rail at 2.8 V
(``uic``), as rf_decode does. Every run takes about 16 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Demodulator
     - tt: pulses sent 12.5, 3.1, 3.1 us, DOUT (us)
     - slow: DOUT (us)
   * - before the threshold change
     - no DOUT edge after reset
     - no DOUT edge after reset
   * - present design
     - 12.125, 2.820, 2.862 (0.375 us of error)
     - 10.315, 2.790, 3.020 (delimiter found 2.28 us late)
   * - present design, XMsw 2 or 4 um wide
     - 12.130 and 12.110 for the delimiter
     - 10.310 at 2 um
   * - present design, XD3 2 um wide
     - 12.460, 3.035, 3.030 (0.070 us)
     - 12.345, 3.050, 3.120 (0.155 us)

The peak hold only sees the notch's level while the macro wakes, because the carrier is notched when
VLDO comes up. When the notch ends, the hold charges through XD3 to its carrier level and ptap
follows it through the divider and AVG's capacitor. At tt it is still at 1.53 against 1.60 V when the
command's delimiter falls, and AVG at 0.73 of FILT where it sits at 0.85 in a frame, so the first
pulses come out short and, at slow, the delimiter is found late. A wider XMsw does not help, since
AVG follows ptap to within 2 mV. A 2 um XD3 charges the hold five times faster and decodes both
corners, but it also lifts the held peak against ENV by about a tenth, so ptap must be re-tapped and
every frame run again (design failures notes). That is not done, so the case stays open (precharge_window_w4 in
signoff/pending).
