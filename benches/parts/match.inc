.subckt pimatch src rf

* SERIES ARM
L1 src mid 76.4n
RL1 mid rf 15.36 ; Q of 30 at 960 MHz

* SHUNT ARMS
* Tuned for the most multiplier current into a 2.3 V rail at tt and -6 dBm with the demodulator on RF:
* 33.8 uA at 0.29 pF, 26 uA at 0.25 pF, 13 uA at 0.35 pF. The source-side arm tunes to zero.
C2 rf 0 0.29p

.ends pimatch
