rf_decode: whole macro decoding a PIE frame from the 50 ohm source
.param pin_dbm=-6 depth=0.8 rail0=1.8
.include $ROOT/benches/parts/source.inc
.include $ROOT/benches/parts/loads.inc
.include $ROOT/benches/parts/match.inc
.include $ROOT/ip/haawakefront.spice
.include $ROOT/tests/cases/rf_decode_frame.inc

Xfixture rf vldo pd rst_n dout notch pdwave vrect 0 macro_fixture pin_dbm={pin_dbm} depth={depth}
Xmacro rf vrect vldo pd rst_n dout 0 haawakefront

* START
* The rail starts at the lowest loaded level that the multiplier is budgeted to hold at -6 dBm, everything else empty.
* The store's inner plate node is set too, because the kit's cap_cmim puts 55 mohm in front of it.
.ic v(vrect)={rail0} v(xmacro.xcstore.1)={rail0}

.include $ROOT/benches/parts/step.inc

.control
save v(notch) v(pdwave) v(dout) v(rst_n) v(vldo) v(vrect)
tran 5n 73.5u 0 100p uic
linearize v(notch) v(pdwave) v(dout) v(rst_n) v(vldo) v(vrect)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata rf_decode.dat v(notch) v(pdwave) v(dout) v(rst_n) v(vldo) v(vrect)
rusage all
.endc
.end
