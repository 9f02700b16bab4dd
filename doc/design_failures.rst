Design failures
===============

Each note gives what failed, why, and the fix that is now in the design or the benches.

Multiplier and clamp
--------------------

- **Clamp overshoot at notch edges.** Without a gate capacitor the clamp's shunt followed the rail only
  through its 8 Mohm sense resistor. The rail sagged 0.44 V at a +10 dBm notch and overshot to 3.14 V
  at slow when the carrier returned. A 1 pF cap_cmim from VRECT to the shunt gate now makes the gate
  follow rail steps.
- **Rail collapse at the start of a run.** A transient started with ``uic`` and an initial condition on
  VRECT alone dropped the rail to about 1 V in 0.5 us. The kit's cap_cmim puts 55 mohm in front of an
  inner plate node, which started at zero. The frame benches now set that node as well.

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

- **A reference that never starts passed the start-up row.** With VREF near zero, "within 2% of its
  final value" held at once. The start-up bench now reports the whole window when VREF does not reach
  0.35 V.
