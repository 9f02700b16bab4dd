* STEP CONTROL FOR FRAME BENCHES
* The macro's frame benches limit the step to 100 ps, about 10 points on a carrier cycle. Against 45 ps
* it lowered FILT and ENV by 5 to 6% in a 3 us start-up slice of the macro, where 90 ps lowered them by
* 4%, because the pi match and the multiplier see the carrier's peaks less well.
* The benches of the demodulator alone, driven from an ideal 50 ohm source, limit it to 150 ps. In
* demodulator frames at slow with a 1.1 V peak and at fast with 2.4 V, that moved no DOUT edge by more
* than 0.36 ns against 100 ps, and ENV and FILT stayed within 0.25% of a 45 ps run.
* reltol 3e-3 saves a tenth of the Newton iterations against 1e-3.
.option method=trap reltol=3e-3 vntol=1e-5 abstol=1e-10 trtol=10
* KLU, because ngspice's default solver ran the extracted demodulator's decks several times slower: a
* demodulator frame over 20 CPU minutes against 4, and the first 6 us of wake_pulse over 5 against 1.8.
.option klu
