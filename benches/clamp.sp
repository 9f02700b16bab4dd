clamp: clamp alone, rail current against rail voltage, the rail through a +10 dBm notch, and a field-on ramp
.param pin_dbm=10 vhold=2.9 carrier=1
.include $ROOT/benches/parts/source.inc
.include $ROOT/benches/parts/match.inc

* CURRENT AGAINST RAIL
Vdc supply_dc 0 1.8
Rdc supply_dc rail_dc 10
Xclamp_dc rail_dc 0 clamp

* NOTCH AT +10 DBM
* The multiplier feeds the store and the clamp from the 50 ohm source through the match. 11 uA stands
* in for the running blocks. The notch is 100% deep, 3.1 us long, with 0.2 us edges.
Bnotch notch 0 V=1-{carrier}*(1-pwl(time, 0, 0, 3u, 0, 3.2u, 1, 6.1u, 1, 6.3u, 0, 1, 0))
Xsource src notch 0 rf_source pin_dbm={pin_dbm} depth=1
Xmatch src rf pimatch
Xmultiplier rf vrect 0 multiplier
Xclamp vrect 0 clamp
Xstore vrect 0 cap_cmim w=632u l=632u
Iload vrect 0 11u

* The operating point holds the rail at vhold, the clamp's level for the multiplier's current, so the
* shunt's gate starts charged. The hold lets go between 0.5 and 0.7 us, once the stages have pumped up.
Bhold 0 vrect I=0.1*({vhold}-v(vrect))*(1-min(max((time-0.5u)/0.2u, 0), 1))

* FIELD-ON
* The multiplier's 35 uA at -6 dBm, less the 11 uA of the blocks, charges the empty store. The gate
* coupling turns the shunt on while the rail rises, so the clamp's current is read on the way up.
Iramp 0 rail_ramp pwl(0 0 0.1u 24u)
Xstore_ramp rail_ramp 0 cap_cmim w=632u l=632u
Vclamp_ramp rail_ramp clamp_ramp 0
Xclamp_ramp clamp_ramp 0 clamp

* CONVERGENCE
* The multiplier's isolbox junction can stop the operating point cold, as in pdown
.option rshunt=1e12

.include $ROOT/benches/parts/step.inc

.control
save i(Vdc) v(rail_dc) v(vrect) i(Vclamp_ramp) v(rail_ramp)

* CURRENT AGAINST RAIL
dc Vdc 0.5 3.6 2m
let iclamp = -i(Vdc)
meas dc v05 find v(rail_dc) when iclamp=0.5m
meas dc v2 find v(rail_dc) when iclamp=2m
meas dc i18 find iclamp when v(rail_dc)=1.8
meas dc i19 find iclamp when v(rail_dc)=1.9
meas dc i20 find iclamp when v(rail_dc)=2.0
let i18_na = i18*1e9
let i19_na = i19*1e9
let i20_na = i20*1e9
echo "clamp_v05_v = $&v05"
echo "clamp_v2_v = $&v2"
echo "clamp_i18_na = $&i18_na"
echo "clamp_i19_na = $&i19_na"
echo "clamp_i20_na = $&i20_na"

* NOTCH
* The hold sits at the clamp's 0.5 mA level, near where the multiplier's current settles at +10 dBm
alterparam vhold = $&v05
reset
tran 1n 8.5u 0 100p
meas tran rail_pre avg v(vrect) from=2u to=3u
meas tran rail_low min v(vrect) from=3u to=6.3u
meas tran rail_peak max v(vrect) from=6.1u to=8.5u
let rail_sag = rail_pre - rail_low
let rail_over = rail_peak - rail_pre
echo "rail_pre_v = $&rail_pre"
echo "rail_sag_v = $&rail_sag"
echo "rail_peak_v = $&rail_peak"
echo "rail_over_v = $&rail_over"

* FIELD-ON
alterparam carrier = 0
reset
tran 20n 60u 0 20n
meas tran ramp15 find i(Vclamp_ramp) when v(rail_ramp)=1.5
meas tran ramp18 find i(Vclamp_ramp) when v(rail_ramp)=1.8
meas tran ramp_t18 when v(rail_ramp)=1.8
let ramp15_ua = ramp15*1e6
let ramp18_ua = ramp18*1e6
let ramp_t18_us = ramp_t18*1e6
echo "ramp_i15_ua = $&ramp15_ua"
echo "ramp_i18_ua = $&ramp18_ua"
echo "ramp_t18_us = $&ramp_t18_us"
.endc
.end
