model front: RF at the demodulator pin against the source's power, with the multiplier and clamp loading it
* The source steps up from -20 to +10 dBm, 2.9 us at each power, so the peak hold follows upwards.
* Each step holds 1.5 us of carrier, a 0.6 us notch to 20% of its amplitude (80% depth), 0.2 us of
* carrier and a 0.5 us notch to half of it (50% depth). The rail's store holds the rail through each
* notch, as in a frame, so the multiplier stops conducting and the pin shows the notch level that the
* demodulator really sees.
* The rail carries the macro's 0.6 nF store and an 11 uA load, the budgeted -6 dBm draw, from
* the loaded level that the budget names, so it moves little except where the clamp takes over.
* The demodulator runs on a DC VLDO with RST_N high.
.param rail0=2.3
.include $ROOT/benches/parts/match.inc
.include $ROOT/benches/parts/demod_drive.inc
.include $ROOT/benches/parts/loads.inc

* SOURCE
* open-circuit peak sqrt(8 x 50 ohm x P) at -20 -13 -6 -3 0 3 6 10 dBm, 2.9 us a step, each step
* taken in the 50 ns while its 50% notch ends
Vamp amp 0 PWL(0 0.0632 2.85u 0.0632 2.9u 0.1416 5.75u 0.1416 5.8u 0.3171 8.65u 0.3171 8.7u 0.4479
+ 11.55u 0.4479 11.6u 0.6325 14.45u 0.6325 14.5u 0.8934 17.35u 0.8934 17.4u 1.2619 20.25u 1.2619 20.3u 2.0000
+ 23.2u 2.0000)
Vnotch notch 0 PULSE(0 1 1.5u 50n 50n 0.6u 2.9u)
Vhalf half 0 PULSE(0 1 2.4u 50n 50n 0.4u 2.9u)
Bcarrier open 0 V=v(amp)*(1-0.8*v(notch)-0.5*v(half))*sin(2*3.14159265358979*960e6*time)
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
tran 5n 23.2u 0 100p uic
let k = 0
foreach power -20 -13 -6 -3 0 3 6 10
  let stop = k * 2.9u + 1.5u
  let begin = stop - 0.4u
  meas tran rf_pk max v(rf) from=$&begin to=$&stop
  meas tran rf_min min v(rf) from=$&begin to=$&stop
  meas tran env_m avg v(xdemod.env) from=$&begin to=$&stop
  meas tran filt_m avg v(xdemod.filt) from=$&begin to=$&stop
  meas tran div2_m avg v(xdemod.div2) from=$&begin to=$&stop
  meas tran ptap_m avg v(xdemod.ptap) from=$&begin to=$&stop
  meas tran rail_m avg v(vrect) from=$&begin to=$&stop
  let rf_peak = (rf_pk - rf_min) / 2
  * last 0.3 us of the notch, and the rail at its end
  let notch_end = stop + 0.65u
  let notch_begin = notch_end - 0.3u
  meas tran notch_pk max v(rf) from=$&notch_begin to=$&notch_end
  meas tran notch_min min v(rf) from=$&notch_begin to=$&notch_end
  meas tran notch_rail find v(vrect) at=$&notch_end
  let notch_peak = (notch_pk - notch_min) / 2
  * last 0.2 us of the 50% notch, and the rail at its end
  let half_end = stop + 1.35u
  let half_begin = half_end - 0.2u
  meas tran half_pk max v(rf) from=$&half_begin to=$&half_end
  meas tran half_min min v(rf) from=$&half_begin to=$&half_end
  meas tran half_rail find v(vrect) at=$&half_end
  let half_peak = (half_pk - half_min) / 2
  echo "front $power $&rf_peak $&env_m $&filt_m $&div2_m $&ptap_m $&rail_m $&notch_peak $&notch_rail $&half_peak $&half_rail"
  let k = k + 1
end
.endc
.end
