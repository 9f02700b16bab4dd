model cmp: the demodulator's comparator alone, trip points, window and delay at two AVG levels
* inp is AVG and inn is FILT. At each level FILT ramps down and up through the window at 2 mV/us,
* then steps 100 mV across it and back with 1 ns edges, for the delay.
.param avg_a=0.13 avg_b=0.38 span=0.05
.include $ROOT/benches/parts/demod_drive.inc

Vsupply vldo 0 {vldo}
Xbias ib 0 bias_sink
Vinp inp 0 PWL(0 {avg_a} 149u {avg_a} 149.01u {avg_b})
Vinn inn 0 PWL(0 {avg_a+span} 50u {avg_a-span} 55u {avg_a-span} 105u {avg_a+span}
+ 120u {avg_a+0.1} 130u {avg_a+0.1} 130.001u {avg_a-0.1} 140u {avg_a-0.1} 140.001u {avg_a+0.1}
+ 150u {avg_b+span} 200u {avg_b-span} 205u {avg_b-span} 255u {avg_b+span}
+ 270u {avg_b+0.1} 280u {avg_b+0.1} 280.001u {avg_b-0.1} 290u {avg_b-0.1} 290.001u {avg_b+0.1} 300u {avg_b+0.1})
Xdut inp inn out vldo ib 0 demod_comparator
* One input of the DOUT gate inside demod
XMload_p load out vldo vldo sg13_lv_pmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMload_n load out 0 0 sg13_lv_nmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.option method=gear reltol=1e-4 rshunt=1e12

.control
save v(inp) v(inn) v(out) v(vldo)
tran 2n 300u 0 5n
let half = 0.5 * v(vldo)[0]
meas tran up_a find v(inn) when v(out)=$&half rise=1 from=0u to=52u
meas tran down_a find v(inn) when v(out)=$&half fall=1 from=55u to=110u
meas tran fall_a when v(out)=$&half rise=1 from=130u to=140u
meas tran rise_a when v(out)=$&half fall=1 from=140u to=150u
meas tran up_b find v(inn) when v(out)=$&half rise=1 from=150u to=202u
meas tran down_b find v(inn) when v(out)=$&half fall=1 from=205u to=260u
meas tran fall_b when v(out)=$&half rise=1 from=280u to=290u
meas tran rise_b when v(out)=$&half fall=1 from=290u to=300u
let delay_a = ((fall_a - 130.0005u) + (rise_a - 140.0005u)) / 2
let delay_b = ((fall_b - 280.0005u) + (rise_b - 290.0005u)) / 2
let level_a = v(inp)[0]
meas tran level_b find v(inp) at=200u
echo "cmp $&level_a $&up_a $&down_a $&delay_a $&level_b $&up_b $&down_b $&delay_b"
.endc
.end
