demod_mc: demodulator alone on a DC-fed VLDO decoding a short frame at the -6 dBm pin level
.param rf_peak_v=1.25 depth=0.8
.include $ROOT/benches/parts/demod_drive.inc
.include $ROOT/benches/parts/loads.inc
.include $ROOT/tests/cases/demod_alone_frame.inc

Xfixture rf vldo ib rst_n dout notch 0 demod_fixture supply_v={vldo} rf_peak_v={rf_peak_v} depth={depth}
Xdemod rf vldo ib rst_n dout 0 demod

.include $ROOT/benches/parts/step.inc

.control
save v(notch) v(dout) v(rst_n) v(vldo)
tran 5n 37u 0 150p
linearize v(notch) v(dout) v(rst_n) v(vldo)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata demod_mc.dat v(notch) v(dout) v(rst_n) v(vldo)
rusage all
.endc
.end
