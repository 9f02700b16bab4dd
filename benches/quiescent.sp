quiescent: rail current of the running macro less its load and its clamp, DC-fed rail, no carrier
.include $ROOT/benches/parts/loads.inc
.include $ROOT/benches/parts/match.inc
.include $ROOT/ip/haawakefront.spice

Vrail supply 0 {vdd}
Rrail supply vrect 10
Rsource src 0 50
Xmatch src rf pimatch

* POWER-DOWN RELEASE
* PD starts high, so the operating point has the supply blocks off, and falls at 5 us through the
* source resistance. The reference then starts through its own kick, not through ngspice's fallback.
Vpd pdin 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
Rpd pdin pd 10k
Xmacro rf vrect vldo pd rst_n dout 0 haawakefront
Vload vldo load 0
Xbaseband load 0 baseband_load
Xrst_load rst_n vldo 0 logic_load
Xdout_load dout vldo 0 logic_load

* CLAMP ALONE
* The clamp's own current at the same rail, subtracted below
Vclamp clamp_rail 0 {vdd}
Xclamp_alone clamp_rail 0 clamp

* CONVERGENCE
* The isolbox junction of the multiplier's first diode stops the operating point with PD high at 0 C.
* 1 Tohm from every node to ground lets it converge; on a 2 V rail it adds at most a few pA a node.
.option rshunt=1e12

.control
save i(Vrail) i(Vload) i(Vclamp) v(vldo) v(rst_n)
tran 10n 60u
meas tran irail avg i(Vrail) from=50u to=60u
meas tran iload avg i(Vload) from=50u to=60u
meas tran iclamp avg i(Vclamp) from=50u to=60u
meas tran vldo_end find v(vldo) at=60u
meas tran rst_end find v(rst_n) at=60u
meas tran vldo_min min v(vldo) from=50u to=60u
meas tran vldo_max max v(vldo) from=50u to=60u
meas tran rst_min min v(rst_n) from=50u to=60u
let iq_ua = (-irail - iload + iclamp)*1e6
let iclamp_na = -iclamp*1e9
echo "iclamp_na = $&iclamp_na"
echo "vldo_q_v = $&vldo_end"
echo "rst_n_q_v = $&rst_end"

* RUNNING CHECK
* The current counts only while the macro runs: VLDO within 5% of 1.1 V and RST_N high over the
* whole window. Otherwise iq_ua is left out, so the row fails.
let vldo_ok = (vldo_min gt 1.045) and (vldo_max lt 1.155)
let rst_ok = rst_min gt 0.9*vldo_min
if vldo_ok and rst_ok
  echo "iq_ua = $&iq_ua"
else
  echo "no iq_ua: the macro is not running in the window (VLDO $&vldo_min to $&vldo_max V, RST_N down to $&rst_min V)"
end
.endc
.end
