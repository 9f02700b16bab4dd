fieldon: whole macro from an empty rail at -6 dBm, PD held low
.param pin_dbm=-6
.include $ROOT/benches/parts/source.inc
.include $ROOT/benches/parts/loads.inc
.include $ROOT/benches/parts/match.inc
.include $ROOT/ip/haawakefront.spice

Vnotch notch 0 0
Xsource src notch 0 rf_source pin_dbm={pin_dbm} depth=0
Xmatch src rf pimatch
Rpd pd 0 10k
Xmacro rf vrect vldo pd rst_n dout 0 haawakefront
Xbaseband vldo 0 baseband_load
Xrst_load rst_n vldo 0 logic_load
Xdout_load dout vldo 0 logic_load

* The carrier is simulated from an empty rail
.include $ROOT/benches/parts/step.inc

.control
save v(rst_n) v(vldo) v(vrect)
tran 5n 30u 0 100p uic
linearize v(rst_n) v(vldo) v(vrect)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata fieldon.dat v(rst_n) v(vldo) v(vrect)
rusage all
.endc
.end
