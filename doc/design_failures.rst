Design failures
===============

Each note gives what failed, why, and the fix that is now in the design or the benches. Figures in these
notes come from the block benches and scratch runs made while designing, all on the schematic. The
sign-off figures are in the README.

Multiplier and clamp
--------------------

- **Clamp overshoot at notch edges.** Without a gate capacitor the clamp's shunt followed the rail only
  through its 8 Mohm sense resistor. The rail sagged 0.44 V at a +10 dBm notch and overshot to 3.14 V
  at slow when the carrier returned. A 1 pF cap_cmim from VRECT to the shunt gate now makes the gate
  follow rail steps.
- **Rail collapse at the start of a run.** A transient started with ``uic`` and an initial condition on
  VRECT alone dropped the rail to about 1 V in 0.5 us. The kit's cap_cmim puts 55 mohm in front of an
  inner plate node, which started at zero. The frame benches now set that node as well.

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

- **Slow wake-up on a high rail (not fixed yet).** At +10 dBm the clamp holds the rail near 2.8 to 2.9 V
  when PD is released. There the reference's core starts at once, but VREF then climbs for 13 us at tt
  and 33 us at slow, so VLDO and RST_N follow late. At slow and +10 dBm the frame is lost and the wake,
  decode, pulse and LDO rows fail. The start-up bench, run by hand at slow with a 2.9 V rail, shows the
  same 33 us. The locked corners feed the block benches at 1.5, 2.0 and 3.0 V, so no block bench had met
  this crossing. Runs of the start-up bench at tt with a 2.0 V and a 2.8 V rail show the cause. The kick
  ends as soon as ng rises, which takes 0.2 us at 2.0 V but under 0.1 us at 2.8 V. At 2.0 V the kick has
  charged node t (the lv device's source and well) to 0.7 V by then. At 2.8 V node t is left near 0 V and
  charges from the 170 nA branch for about 10 us, and VREF follows it. The kick must charge t as well,
  or end on t instead of ng. The rows stand in the pending list until that is done.

Demodulator
-----------

- **Hysteresis fell from 38 to 14 mV at fast.** A cross-coupled load leaked on its off side at ff and
  70 C, and the kit's width effect changed a 6u/4u mirror ratio to 1.92. The comparator now steers a
  fixed share of its tail current to the side that holds the decision.
- **Comparator took 0.15 to 0.2 us at -6 dBm.** Replaced by the steered-current OTA, 40 to 91 ns at tt.
- **ENV fell in 0.33 us.** The coupling capacitor discharged into ENV. The divider is now 1 Mohm with
  an 80 fF coupling capacitor and 15 fF on ENV.
- **Peak hold set the threshold at 63% of the swing.** Its diode ran at a lower current than the ENV
  diode. The peak-hold diode is now scaled to its load.
- **Input pair in triode near 0.05 V.** The divider ratio went from 0.2 to 0.3 and the pair's W/L rose.

Benches
-------

- **rf_decode took about four hours.** A 2 us slice with gear integration and reltol of 1e-4 took 93 s
  per 0.5 us at 120 points a carrier cycle. Trapezoidal integration with reltol 1e-3, trtol 10 and a
  65 ps step limit gives about 20 points a cycle, moves the envelope by 0.2%, and runs a frame in about
  45 CPU minutes.
- **The locked frame rows could not run at the corners.** The sign-off command refuses a row over corners
  of different rails unless the deck uses the rail voltage or the row gives a reason. The frame bench has no
  rail supply, so own rows with a reason stand in for the locked ones.

- **A reference that never starts passed the start-up row.** With VREF near zero, "within 2% of its
  final value" held at once. The start-up bench now reports the whole window when VREF does not reach
  0.35 V.
