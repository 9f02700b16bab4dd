.subckt pimatch src rf

* SERIES ARM
L1 src mid 76.4n
RL1 mid rf 15.36 ; Q of 30 at 960 MHz

* SHUNT ARMS
* Both shunt capacitors of the pi tune to zero for the most power into the multiplier at tt and -6 dBm,
* because the multiplier and the 0.3 pF of the demodulator already give the load-side capacitance.
* Extra capacitance on RF costs power, so the demodulator's input should stay near 0.3 pF.

.ends pimatch
