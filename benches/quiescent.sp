quiescent: rail current of the running macro less its load and its clamp, DC-fed rail, no carrier
.include $ROOT/benches/parts/loads.inc
.include $ROOT/benches/parts/match.inc
.include $ROOT/ip/haawakefront.spice

Vrail supply 0 {vdd}
Rrail supply vrect 10
Rsource src 0 50
Xmatch src rf pimatch
Rpd pd 0 10k
Xmacro rf vrect vldo pd rst_n dout 0 haawakefront
Vload vldo load 0
Xbaseband load 0 baseband_load
Xrst_load rst_n vldo 0 logic_load
Xdout_load dout vldo 0 logic_load

* CLAMP ALONE
* The clamp's own current at the same rail, subtracted below
Vclamp clamp_rail 0 {vdd}
Xclamp_alone clamp_rail 0 clamp

.control
save i(Vrail) i(Vload) i(Vclamp) v(vldo) v(rst_n)
tran 10n 60u
meas tran irail avg i(Vrail) from=50u to=60u
meas tran iload avg i(Vload) from=50u to=60u
meas tran iclamp avg i(Vclamp) from=50u to=60u
meas tran vldo_end find v(vldo) at=60u
meas tran rst_end find v(rst_n) at=60u
let iq_ua = (-irail - iload + iclamp)*1e6
let iclamp_na = -iclamp*1e9
echo "iq_ua = $&iq_ua"
echo "iclamp_na = $&iclamp_na"
echo "vldo_q_v = $&vldo_end"
echo "rst_n_q_v = $&rst_end"
.endc
.end
