comparator: demod comparator alone, trip points from slow ramps at both span ends
* inp is AVG at its long-CW level and inn is FILT, swept between its notch and carrier levels
* (-6 dBm end, RF peak 1.1 V at slow: FILT 0.026 to 0.203 V, AVG 0.135 V;
* +10 dBm end, RF peak 2.4 V: FILT 0.015 to 0.57 V, AVG 0.38 V at fast)
.param avg_low=0.135 filt_low_min=0.026 filt_low_max=0.203
.param avg_high=0.38 filt_high_min=0.015 filt_high_max=0.57 span=0.06

* SUPPLY AND BIAS
* VLDO is an ideal source. Behind 10 ohm with the baseband load, two mismatch samples in 30 stopped
* at a trip with a timestep too small on VLDO, with gear and with trapezoidal integration alike.
Vsupply vldo 0 {vldo}
Vrail rail 0 {vdd}
Rrail rail vrect 100
* The rail's store as in the macro. Without it two of 30 samples stopped with a timestep too small on VRECT.
Xstore vrect 0 cap_cmim w=632u l=632u
* The LDO and POR bias outputs sink from the rail
Xreference vrect 0 vref vrect vrect ib 0 reference

* STIMULUS
* FILT moves fast to within span of AVG, then at 1.2 mV/us through the window, so the comparator delay adds under 0.2 mV to a trip.
* Each end holds FILT at its carrier and notch levels for 10 us.
Vinp inp 0 PWL(0 {avg_low} 300u {avg_low} 301u {avg_high})
Vinn inn 0 PWL(0 {filt_low_max} 10u {filt_low_max} 20u {avg_low+span} 120u {avg_low-span} 130u {filt_low_min}
+ 140u {filt_low_min} 150u {avg_low-span} 250u {avg_low+span} 260u {filt_low_max} 300u {filt_low_max}
+ 301u {filt_high_max} 310u {filt_high_max} 320u {avg_high+span} 420u {avg_high-span} 430u {filt_high_min}
+ 440u {filt_high_min} 450u {avg_high-span} 550u {avg_high+span} 560u {filt_high_max} 600u {filt_high_max})

* DEVICE UNDER TEST
Xdut inp inn out vldo ib 0 demod_comparator

* LOAD
* One input of the DOUT gate inside demod
XMload_p load out vldo vldo sg13_lv_pmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMload_n load out 0 0 sg13_lv_nmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* rshunt lets the hysteresis node find its level while both steering switches are off for a moment.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(inp) v(inn) v(out)
* At 20 ns steps one mismatch sample in 30 stopped at a trip with a timestep too small
tran 20n 600u 0 10n

* LEVELS
* out must be low at FILT's carrier level and high at its notch level at both ends
meas tran out_low_carrier find v(out) at=8u
meas tran out_low_notch find v(out) at=138u
meas tran out_high_carrier find v(out) at=308u
meas tran out_high_notch find v(out) at=438u
let stuck = 0
if out_low_carrier gt 0.55 or out_high_carrier gt 0.55 or out_low_notch lt 0.55 or out_high_notch lt 0.55
  let stuck = 1
end

* TRIPS
meas tran level_low find v(inp) at=100u
meas tran level_high find v(inp) at=400u
meas tran up_low find v(inn) when v(out)=0.55 rise=1 from=20u to=130u
meas tran down_low find v(inn) when v(out)=0.55 fall=1 from=150u to=260u
meas tran up_high find v(inn) when v(out)=0.55 rise=1 from=320u to=430u
meas tran down_high find v(inn) when v(out)=0.55 fall=1 from=450u to=560u

let offset_low = (level_low - (up_low + down_low)/2)*1000
let offset_high = (level_high - (up_high + down_high)/2)*1000
let hysteresis_low = (down_low - up_low)*1000
let hysteresis_high = (down_high - up_high)*1000

let offset = offset_low
if abs(offset_high) gt abs(offset_low)
  let offset = offset_high
end
let hysteresis = hysteresis_low
if hysteresis_high lt hysteresis_low
  let hysteresis = hysteresis_high
end

echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"
echo "hysteresis_low_mv = $&hysteresis_low"
echo "hysteresis_high_mv = $&hysteresis_high"
echo "levels_wrong = $&stuck"
.endc
.end
