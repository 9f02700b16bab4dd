model front: RF at the demodulator pin against the source's power, with the multiplier and clamp loading it
* The source steps up from -20 to +10 dBm, 1.5 us at each power, so the peak hold follows upwards.
* The rail carries the macro's 0.6 nF store and an 11 uA load, the budgeted -6 dBm draw, from
* the loaded level that the budget names, so it moves little except where the clamp takes over.
* The demodulator runs on a DC VLDO with RST_N high.
.param rail0=2.3
.include $ROOT/benches/parts/match.inc
.include $ROOT/benches/parts/demod_drive.inc
.include $ROOT/benches/parts/loads.inc

* SOURCE
* open-circuit peak sqrt(8 x 50 ohm x P) at -20 -13 -6 -3 0 3 6 10 dBm, 50 ns between steps
Vamp amp 0 PWL(0 0.0632 1.5u 0.0632 1.55u 0.1416 3u 0.1416 3.05u 0.3171 4.5u 0.3171 4.55u 0.4479 6u 0.4479
+ 6.05u 0.6325 7.5u 0.6325 7.55u 0.8934 9u 0.8934 9.05u 1.2619 10.5u 1.2619 10.55u 2.0000 12u 2.0000)
Bcarrier open 0 V=v(amp)*sin(2*3.14159265358979*960e6*time)
Rsource open src 50
Xmatch src rf pimatch

* FRONT END
Xmultiplier rf vrect 0 multiplier
Xclamp vrect 0 clamp
Xstore vrect 0 cap_cmim w=632u l=632u
Iload vrect 0 11u

* DEMODULATOR
Vsupply vldo 0 {vldo}
Xbias ib 0 bias_sink
Vrst rst_n 0 {vldo}
Xdemod rf vldo ib rst_n dout 0 demod
Xdout_load dout vldo 0 logic_load

* START
* The rail and the multiplier's stages at their shares of it, as in the device-voltage bench
.ic v(vrect)={rail0} v(xstore.1)={rail0}
.ic v(xmultiplier.n1)={rail0/4} v(xmultiplier.xc1.1)={rail0/4}
.ic v(xmultiplier.n2)={rail0/2} v(xmultiplier.xc2.1)={rail0/2}
.ic v(xmultiplier.n3)={3*rail0/4} v(xmultiplier.xc3.1)={3*rail0/4}

.include $ROOT/benches/parts/step.inc

.control
save v(rf) v(vrect) v(xdemod.env) v(xdemod.filt) v(xdemod.div2) v(xdemod.ptap)
tran 5n 12u 0 100p uic
let k = 0
foreach power -20 -13 -6 -3 0 3 6 10
  let stop = (k + 1) * 1.5u
  let begin = stop - 0.4u
  meas tran rf_pk max v(rf) from=$&begin to=$&stop
  meas tran rf_min min v(rf) from=$&begin to=$&stop
  meas tran env_m avg v(xdemod.env) from=$&begin to=$&stop
  meas tran filt_m avg v(xdemod.filt) from=$&begin to=$&stop
  meas tran div2_m avg v(xdemod.div2) from=$&begin to=$&stop
  meas tran ptap_m avg v(xdemod.ptap) from=$&begin to=$&stop
  meas tran rail_m avg v(vrect) from=$&begin to=$&stop
  let rf_peak = (rf_pk - rf_min) / 2
  echo "front $power $&rf_peak $&env_m $&filt_m $&div2_m $&ptap_m $&rail_m"
  let k = k + 1
end
.endc
.end
