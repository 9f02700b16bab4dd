wake_pulse: RST_N rises inside a notch, then the next command must decode, DC-fed rail, -6 dBm, 80% depth
.param pin_dbm=-6 depth=0.8
.include $ROOT/benches/parts/source.inc
.include $ROOT/benches/parts/loads.inc
.include $ROOT/benches/parts/match.inc
.include $ROOT/ip/haawakefront.spice
.include $ROOT/tests/cases/wake_pulse_frame.inc

Vrail supply 0 {vdd}
Rrail supply vrect 10
Xfixture rf vldo pd rst_n dout notch pdwave vrect 0 macro_fixture pin_dbm={pin_dbm} depth={depth}
Xmacro rf vrect vldo pd rst_n dout 0 haawakefront

* PD falls at 0.5 us and a delimiter starts at 3 us, so the POR releases RST_N inside it
.include $ROOT/benches/parts/step.inc

.control
save v(notch) v(pdwave) v(dout) v(rst_n) v(vldo)
tran 5n 48u 0 100p
linearize v(notch) v(pdwave) v(dout) v(rst_n) v(vldo)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake_pulse.dat v(notch) v(pdwave) v(dout) v(rst_n) v(vldo)
rusage all
.endc
.end
