model rc: time constants of the averaging node, the precharge and the peak hold, without a carrier
* The demodulator alone on a DC VLDO, RF at ground through 50 ohm. RST_N is high from 0 to 20 us, so
* the precharge is off and AVG falls from 0.3 V towards div2 through XRavg; low from 20 to 22 us, so
* AVG and ptap settle together through the switch; high again from 22 us, so the precharge window runs.
* The peak hold starts at 1 V and decays throughout.
.include $ROOT/benches/parts/demod_drive.inc
.include $ROOT/benches/parts/loads.inc

Rrf rf 0 50
Vsupply vldo 0 {vldo}
Xbias ib 0 bias_sink
Vwave wave 0 PWL(0 1 20u 1 20.01u 0 22u 0 22.01u 1)
Brst open 0 V=v(vldo)*v(wave)
Rrst open rst_n 2k
Xdemod rf vldo ib rst_n dout 0 demod
Xdout_load dout vldo 0 logic_load

.ic v(xdemod.avg)=0.3 v(xdemod.peak)=1.0

.include $ROOT/benches/parts/step.inc

.control
save v(xdemod.avg) v(xdemod.div2) v(xdemod.peak) v(xdemod.ptap) v(xdemod.pre) v(rst_n)
tran 10n 60u 0 50n
meas tran avg_a find v(xdemod.avg) at=2u
meas tran avg_b find v(xdemod.avg) at=18u
meas tran div2_ab avg v(xdemod.div2) from=2u to=18u
meas tran peak_a find v(xdemod.peak) at=2u
meas tran ptap_a find v(xdemod.ptap) at=2u
meas tran peak_b find v(xdemod.peak) at=18u
* While the switch is on, AVG and ptap settle together: three equally spaced samples give the time constant
meas tran avg_c find v(xdemod.avg) at=20.2u
meas tran avg_d find v(xdemod.avg) at=21u
meas tran avg_e find v(xdemod.avg) at=21.8u
meas tran pre_off when v(xdemod.pre)=0.6 fall=1 from=22u to=60u
echo "rc $&avg_a $&avg_b $&div2_ab $&peak_a $&peak_b $&avg_c $&avg_d $&avg_e $&pre_off $&ptap_a"
.endc
.end
