* STEP CONTROL FOR FRAME BENCHES
* Each tran line limits the step to 100 ps, about 10 points on a carrier cycle. Against 45 ps it moved no
* DOUT edge of a demodulator frame by more than 0.1 ns, and lowered FILT and ENV by 5 to 6% in a 3 us
* start-up slice of the macro, where 90 ps lowered them by 4%. reltol 3e-3 saves a tenth of the Newton
* iterations against 1e-3.
.option method=trap reltol=3e-3 vntol=1e-5 abstol=1e-10 trtol=10
* KLU, because ngspice's default solver ran the extracted demodulator's decks several times slower: a
* demodulator frame over 20 CPU minutes against 4, and the first 6 us of wake_pulse over 5 against 1.8.
.option klu
