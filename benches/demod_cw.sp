demod_cw: demodulator alone on a DC-fed VLDO, averaging node started at its long-CW level, short frame
.param rf_peak_v=2.4 depth=1.0 avg0=0.3
.include $ROOT/benches/parts/demod_drive.inc
.include $ROOT/benches/parts/loads.inc
.include $ROOT/tests/cases/demod_alone_frame.inc

* The reset ends at 1.5 us, once the envelope has settled. The precharge stays on for 20 to 25 us more
Xfixture rf vldo ib rst_n dout notch 0 demod_fixture supply_v={vdd} rf_peak_v={rf_peak_v} depth={depth} release=1.5u
Xdemod rf vldo ib rst_n dout 0 demod

* START
* AVG starts at avg0, and the peak hold at the level whose tap gives avg0, so the precharge holds AVG there.
* The ratio is XRp2 over XRp1 and XRp2 in demod.
.ic v(xdemod.avg)={avg0} v(xdemod.peak)={avg0*(1156+288)/288} v(xdemod.ptap)={avg0}

.include $ROOT/benches/parts/step.inc

.control
* LONG-CW LEVEL
* AVG settles at the mean of div2 after several of its 100 us time constants, so the level is taken from div2 under CW.
save v(xdemod.div2)
tran 5n 2u 0 150p
meas tran div2_cw avg v(xdemod.div2) from=1.2u to=2u
echo "avg_start_v = $&div2_cw"
alterparam avg0 = $&div2_cw
reset

* FRAME
save v(notch) v(dout) v(rst_n) v(vldo)
tran 5n 37u 0 150p
linearize v(notch) v(dout) v(rst_n) v(vldo)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata demod_cw.dat v(notch) v(dout) v(rst_n) v(vldo)
.endc
.end
