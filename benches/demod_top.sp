demod_top: demodulator alone on a DC-fed VLDO at the +10 dBm pin level, first command 9.5 us after RST_N
.param rf_peak_v=2.14 depth=0.25
.include $ROOT/benches/parts/demod_drive.inc
.include $ROOT/benches/parts/loads.inc
.include $ROOT/tests/cases/demod_top_frame.inc

Xfixture rf vldo ib rst_n dout notch 0 demod_fixture supply_v={vdd} rf_peak_v={rf_peak_v} depth={depth}
Xdemod rf vldo ib rst_n dout 0 demod

.include $ROOT/benches/parts/step.inc

.control
save v(notch) v(dout) v(rst_n) v(vldo)
tran 5n 44.5u 0 150p
linearize v(notch) v(dout) v(rst_n) v(vldo)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata demod_top.dat v(notch) v(dout) v(rst_n) v(vldo)
rusage all
.endc
.end
