model edges: lag of the demodulator's envelope and filter at notch edges
* The demodulator alone on a DC VLDO with RST_N high, RF peak 1.25 V (the -6 dBm pin level), an 80%
* notch from 5.5 to 7.5 us and a 100% notch from 9.5 to 11.5 us, with the frames' 0.2 us raised-cosine
* edges. The peak hold starts empty, so its charging in the first 5 us gives its attack.
.param rf_peak_v=1.25
.include $ROOT/benches/parts/demod_drive.inc
.include $ROOT/benches/parts/loads.inc

* NOTCHES
* raised-cosine edges of 0.289 us (0.2 us from 10 to 90%), centred at 5.5, 7.5, 9.5 and 11.5 us
Bshape notch 0 V=(time<5.3555u ? 0 : time<5.6445u ? 0.8*(0.5-0.5*cos(pi*(time-5.3555u)/0.289u)) :
+ time<7.3555u ? 0.8 : time<7.6445u ? 0.8*(0.5+0.5*cos(pi*(time-7.3555u)/0.289u)) :
+ time<9.3555u ? 0 : time<9.6445u ? (0.5-0.5*cos(pi*(time-9.3555u)/0.289u)) :
+ time<11.3555u ? 1 : time<11.6445u ? (0.5+0.5*cos(pi*(time-11.3555u)/0.289u)) : 0)

Xrf rf notch 0 rf_pin rf_peak_v={rf_peak_v} depth=1

* DEMODULATOR
Vsupply vldo 0 {vldo}
Xbias ib 0 bias_sink
Vrst rst_n 0 {vldo}
Xdemod rf vldo ib rst_n dout 0 demod
Xdout_load dout vldo 0 logic_load

.include $ROOT/benches/parts/step.inc

.control
save v(notch) v(xdemod.env) v(xdemod.filt) v(xdemod.peak)
tran 5n 13u 0 150p
meas tran env_c avg v(xdemod.env) from=5u to=5.3u
meas tran filt_c avg v(xdemod.filt) from=5u to=5.3u
meas tran env_80 avg v(xdemod.env) from=7u to=7.3u
meas tran filt_80 avg v(xdemod.filt) from=7u to=7.3u
meas tran env_100 avg v(xdemod.env) from=11u to=11.3u
meas tran filt_100 avg v(xdemod.filt) from=11u to=11.3u
echo "levels $&env_c $&filt_c $&env_80 $&filt_80 $&env_100 $&filt_100"
* 50% points of FILT between its carrier and notch levels, against the source's at 5.5, 7.5, 9.5 and 11.5 us
let mid80 = (filt_c + filt_80) / 2
let mid100 = (filt_c + filt_100) / 2
meas tran fall80 when v(xdemod.filt)=$&mid80 fall=1 from=5u to=7u
meas tran rise80 when v(xdemod.filt)=$&mid80 rise=1 from=7u to=9u
meas tran fall100 when v(xdemod.filt)=$&mid100 fall=1 from=9u to=11u
meas tran rise100 when v(xdemod.filt)=$&mid100 rise=1 from=11u to=13u
echo "edges $&fall80 $&rise80 $&fall100 $&rise100"
* The peak hold charging from empty, at 1, 3 and 5 us
meas tran peak_1 find v(xdemod.peak) at=1u
meas tran peak_2 find v(xdemod.peak) at=3u
meas tran peak_3 find v(xdemod.peak) at=5u
echo "attack $&peak_1 $&peak_2 $&peak_3"
.endc
.end
