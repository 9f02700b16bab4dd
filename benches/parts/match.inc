.subckt pimatch src rf

* SERIES ARM
L1 src mid 76.4n
RL1 mid rf 15.36 ; Q of 30 at 960 MHz

* SHUNT ARMS
* Tuned for the most multiplier current into a 2.3 V rail at tt and -6 dBm with the demodulator on RF:
* 34.7 uA at 0.255 pF, 33.6 uA at 0.24 pF, 33.1 uA at 0.27 pF (35.3 uA at 0.255 pF with the 24 um first diode).
* The source-side arm tunes to zero. The demodulator's attenuator adds about 35 fF to RF, so the arm went from 0.29 pF to 0.255 pF.
C2 rf 0 0.255p

.ends pimatch
