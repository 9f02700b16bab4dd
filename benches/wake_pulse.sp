wake_pulse: RST_N rises inside a notch, then the next command must decode, DC-fed rail, -6 dBm, 80% depth
.param pin_dbm=-6 depth=0.8
.include $ROOT/benches/parts/source.inc
.include $ROOT/benches/parts/loads.inc
.include $ROOT/benches/parts/match.inc
.include $ROOT/ip/haawakefront.spice
.include $ROOT/tests/cases/wake_pulse_frame.inc

Vrail supply 0 {vdd}
Rrail supply vrect 10
Xsource src notch 0 rf_source pin_dbm={pin_dbm} depth={depth}
Xmatch src rf pimatch
Xpd pd pdwave vrect 0 pd_driver
Xmacro rf vrect vldo pd rst_n dout 0 haawakefront
Xbaseband vldo 0 baseband_load
Xrst_load rst_n vldo 0 logic_load
Xdout_load dout vldo 0 logic_load

* PD falls at 0.5 us and a delimiter starts at 3 us, so the POR releases RST_N inside it
.option method=trap reltol=1e-3 vntol=1e-5 abstol=1e-10 trtol=10

.control
save v(notch) v(pdwave) v(dout) v(rst_n) v(vldo)
tran 5n 48u 0 65p
linearize v(notch) v(pdwave) v(dout) v(rst_n) v(vldo)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake_pulse.dat v(notch) v(pdwave) v(dout) v(rst_n) v(vldo)
rusage cputime
.endc
.end
