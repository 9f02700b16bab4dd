pdown: rail current in power-down, DC-fed rail, no carrier
.include $ROOT/benches/parts/loads.inc
.include $ROOT/benches/parts/match.inc
.include $ROOT/ip/haawakefront.spice

Vrail supply 0 {vdd}
Rrail supply vrect 10
Rsource src 0 50
Xmatch src rf pimatch
Rpd vrect pd 10k
Xmacro rf vrect vldo pd rst_n dout 0 haawakefront
Xbaseband vldo 0 baseband_load
Xrst_load rst_n vldo 0 logic_load
Xdout_load dout vldo 0 logic_load

* CLAMP ALONE
* The clamp's share of the rail current, from a second instance on its own source
Vclamp clamp_rail 0 {vdd}
Xclamp_alone clamp_rail 0 clamp

* CONVERGENCE
* The isolbox junction of the multiplier's first diode stops the operating point with PD high at 0 C.
* 1 Tohm from every node to ground lets it converge; on the 1.8 V rail it adds at most a few pA a node.
.option rshunt=1e12
* The operating point still failed at ss MOS, bcs passives and 27 C (NaN on every node) with the default
* solver, and with KLU at reltol 1e-4. KLU at reltol 1e-3 converges at every corner and crossing at 0, 27
* and 70 C, and agrees with reltol 1e-4 to 0.1% wherever that converges. On its own it found a false
* solution with the rail at 0 V and 180 mA in one mismatch sample, and at ss MOS, wcs passives and 70 C
* with the reference's follower, so the rail, PD and the reference's mirror gate are given nodesets.
.option klu reltol=1e-3
.nodeset v(vrect)={vdd} v(pd)={vdd} v(xmacro.xreference.pg)={vdd}

* Currents come from a transient, because a failed operating point falls back to one silently
.control
save i(Vrail) i(Vclamp) v(vldo)
tran 10n 20u
meas tran irail avg i(Vrail) from=10u to=20u
meas tran iclamp avg i(Vclamp) from=10u to=20u
meas tran vldo_end find v(vldo) at=20u
let ipd_na = -irail*1e9
let clamp_na = -iclamp*1e9
echo "ipd_na = $&ipd_na"
echo "clamp_na = $&clamp_na"
echo "vldo_pd_v = $&vldo_end"
.endc
.end
