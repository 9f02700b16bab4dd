device_release: whole macro on a DC-fed 3.0 V rail, power-down released
.param rail_v=3.0
.include $ROOT/benches/parts/source.inc
.include $ROOT/benches/parts/loads.inc
.include $ROOT/ip/haawakefront.spice

Vrail supply 0 {rail_v}
Rrail supply vrect 10
Rrf rf 0 50
Vpdwave pdwave 0 PWL(0 1 1u 1 1.01u 0)
Xpd pd pdwave vrect 0 pd_driver
Xmacro rf vrect vldo pd rst_n dout 0 haawakefront
Xbaseband vldo 0 baseband_load
Xrst_load rst_n vldo 0 logic_load
Xdout_load dout vldo 0 logic_load

* START
* The rail is up and the multiplier's stages sit at their share of it, as after a carrier. The operating point
* is skipped because it does not converge with power-down asserted.
.ic v(vrect)={rail_v} v(xmacro.xcstore.1)={rail_v}
.ic v(xmacro.xmultiplier.n1)={rail_v/4} v(xmacro.xmultiplier.xc1.1)={rail_v/4}
.ic v(xmacro.xmultiplier.n2)={rail_v/2} v(xmacro.xmultiplier.xc2.1)={rail_v/2}
.ic v(xmacro.xmultiplier.n3)={3*rail_v/4} v(xmacro.xmultiplier.xc3.1)={3*rail_v/4}

.option method=gear reltol=1e-4
.tran 10n 25u 0 10n uic
.end
