comparator: demod comparator alone, trip points from slow ramps at both span ends
* Both levels are the middle of the FILT swing, where AVG sits (0.05 V at -6 dBm, 0.45 V at +10 dBm)
.param low_level=0.05 high_level=0.45 span=0.06
.include $ROOT/benches/parts/loads.inc

* SUPPLY AND BIAS
Vsupply supply 0 {vldo}
Rsupply supply vldo 10
Xbaseband vldo 0 baseband_load
Vrail rail 0 {vdd}
Rrail rail vrect 100
* The LDO and POR bias outputs sink from the rail
Xreference vrect 0 vref vrect vrect ib 0 reference

* STIMULUS
* Each level gets a ramp up and a ramp down of 1.2 mV/us, so the comparator delay adds under 0.2 mV to a trip
Vinn inn 0 PWL(0 {low_level} 200u {low_level} 201u {high_level} 400u {high_level})
Vinp inp 0 PWL(0 {low_level-span} 100u {low_level+span} 200u {low_level-span}
+ 201u {high_level-span} 300u {high_level+span} 400u {high_level-span})

* DEVICE UNDER TEST
Xdut inp inn out vldo ib 0 demod_comparator

* LOAD
* One input of the DOUT gate inside demod
XMload_p load out vldo vldo sg13_lv_pmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMload_n load out 0 0 sg13_lv_nmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* IDLE DEMOD
* Sign-off adds a cell's file only for cells that a deck instantiates, and demod_comparator lives in demod's file.
* This copy has its supply and every input at 0, so it cannot switch and takes no part in the figures.
Xidle 0 0 0 0 idle_dout 0 demod

* rshunt lets the hysteresis node find its level while both steering switches are off for a moment.
* Without it about one mismatch sample in 30 stops at a trip with a timestep too small.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(inp) v(inn) v(out)
tran 20n 400u 0 20n

meas tran level_low find v(inn) at=100u
meas tran level_high find v(inn) at=300u
meas tran up_low find v(inp) when v(out)=0.55 rise=1 from=1u to=199u
meas tran down_low find v(inp) when v(out)=0.55 fall=1 from=1u to=199u
meas tran up_high find v(inp) when v(out)=0.55 rise=1 from=202u to=399u
meas tran down_high find v(inp) when v(out)=0.55 fall=1 from=202u to=399u

let offset_low = ((up_low + down_low)/2 - level_low)*1000
let offset_high = ((up_high + down_high)/2 - level_high)*1000
let hysteresis_low = (up_low - down_low)*1000
let hysteresis_high = (up_high - down_high)*1000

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
.endc
.end
