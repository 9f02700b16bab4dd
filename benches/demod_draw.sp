demod_draw: current the demodulator draws from a DC-fed VLDO under a +10 dBm carrier
.param rf_peak_v=2.4 peak0=1.8
.include $ROOT/benches/parts/demod_drive.inc
.include $ROOT/benches/parts/loads.inc

* SUPPLY, BIAS, RESET AND CARRIER
* RST_N is held high, the running state, so the precharge draws nothing from VLDO.
Vsupply vldo 0 {vldo}
Vreset rst_n 0 {vldo}
Xbias ib 0 bias_sink
Vnotch notch 0 0
Xrf rf notch 0 rf_pin rf_peak_v={rf_peak_v} depth=0
Xdemod rf vldo ib rst_n dout 0 demod
Xdout_load dout vldo 0 logic_load

* PEAK HOLD START
* XD3 charges the 10 pF peak hold over hundreds of us, so the hold starts at the envelope's top, which
* a first short run finds. Its charging current would otherwise read as draw.
.ic v(xdemod.peak)={peak0}

.include $ROOT/benches/parts/step.inc

.control
save i(Vsupply)
op
let quiet = -i(Vsupply)

save v(xdemod.env)
tran 5n 0.15u 0 100p
meas tran env_top max v(xdemod.env) from=0.08u to=0.15u
alterparam peak0 = $&env_top
reset

save i(Vsupply) v(xdemod.peak)
tran 5n 0.4u 0 100p
meas tran carrier avg i(Vsupply) from=0.2u to=0.4u
meas tran peak_start find v(xdemod.peak) at=0.2u
meas tran peak_end find v(xdemod.peak) at=0.39u
let quiet_ua = 1e6*op1.quiet
let carrier_ua = -1e6*carrier
let draw_ua = carrier_ua - quiet_ua
let peak_drift_mv = 1000*(peak_end - peak_start)
echo "quiet_ua = $&quiet_ua"
echo "carrier_ua = $&carrier_ua"
echo "draw_ua = $&draw_ua"
echo "peak_drift_mv = $&peak_drift_mv"
.endc
.end
