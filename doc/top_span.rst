Demodulator at the top of the span
==================================

The whole macro decodes the rf_decode frame with 80% notches at the source, at +10 dBm at tt, slow
and fast and at 0 and +5 dBm at fast (``make top_span LABEL=...``, five rf_decode runs side by side,
outside CI). The rf_decode deck reads the pin's carrier peak (the highest v(rf) in the window)
under carrier and at the bottom of the delimiter and of the first data-0 notch, and ENV, FILT and AVG in the same windows, so the depth at
the pin is measured, not assumed. Each record is a text table in ``doc/top_span/`` with the command
that made it.

Present design
--------------

``doc/top_span/first_threshold.txt`` holds the design of this commit: FILT at 0.3 of ENV and AVG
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
is judged against: an RF peak of 2.14 V at the pin with that depth. The change itself is not in the
design yet. Seven attempts are in the design failures notes.

Seventh threshold attempt
-------------------------

``doc/top_span/second_threshold.txt`` on the branch ``threshold`` holds the same runs on the seventh
attempt: AVG at 0.81 of FILT (XRb 28.5 kohm, XRc 121.5 kohm), ptap at 0.225 of the peak, the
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
+10 dBm. The pin's
depth is unchanged, as the multiplier and clamp set it. The attempt is not in the design, because no
clean-clone CI has run on it and the wake-in-a-notch case at +10 dBm is not met (design failures
notes).
