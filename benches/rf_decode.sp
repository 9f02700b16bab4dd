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

* PROBE
* The pin's carrier peak, and ENV, FILT and AVG, under carrier before the delimiter and in the
* delimiter and the first data-0 notch, so that the pin's depth is read and not assumed (windows
* from the frame include; scripts/top_span.py reads these lines from the log).
.meas tran pin_carrier_v max v(rf) from={probe_carrier_from} to={probe_carrier_to}
.meas tran pin_delimiter_v max v(rf) from={probe_delimiter_bottom_from} to={probe_delimiter_bottom_to}
.meas tran pin_data0_v max v(rf) from={probe_data0_bottom_from} to={probe_data0_bottom_to}
.meas tran env_carrier_v avg v(xmacro.xdemod.env) from={probe_carrier_from} to={probe_carrier_to}
.meas tran env_delimiter_v min v(xmacro.xdemod.env) from={probe_delimiter_from} to={probe_delimiter_to}
.meas tran env_data0_v min v(xmacro.xdemod.env) from={probe_data0_from} to={probe_data0_to}
.meas tran filt_carrier_v avg v(xmacro.xdemod.filt) from={probe_carrier_from} to={probe_carrier_to}
.meas tran filt_data0_v min v(xmacro.xdemod.filt) from={probe_data0_from} to={probe_data0_to}
.meas tran avg_carrier_v avg v(xmacro.xdemod.avg) from={probe_carrier_from} to={probe_carrier_to}
.meas tran avg_data0_v min v(xmacro.xdemod.avg) from={probe_data0_from} to={probe_data0_to}

.control
save v(notch) v(pdwave) v(dout) v(rst_n) v(vldo) v(vrect) v(rf) v(xmacro.xdemod.env) v(xmacro.xdemod.filt) v(xmacro.xdemod.avg)
tran 5n 73.5u 0 100p uic
linearize v(notch) v(pdwave) v(dout) v(rst_n) v(vldo) v(vrect)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata rf_decode.dat v(notch) v(pdwave) v(dout) v(rst_n) v(vldo) v(vrect)
* back to the full-resolution plot, on which ngspice runs the probe's .meas lines again at the end
setplot tran1
rusage all
.endc
.end
