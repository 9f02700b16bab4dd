device_carrier: whole macro running at +10 dBm from the 50 ohm source, with a 100% notch
.param pin_dbm=10 rail0=2.2
.include $ROOT/benches/parts/source.inc
.include $ROOT/benches/parts/loads.inc
.include $ROOT/benches/parts/match.inc
.include $ROOT/ip/haawakefront.spice

Xfixture rf vldo pd rst_n dout notch pdwave vrect 0 macro_fixture pin_dbm={pin_dbm} depth=1
Xmacro rf vrect vldo pd rst_n dout 0 haawakefront

* STIMULUS
* Carrier, a 0.8 us notch with 0.2 us edges, and the carrier again, which is when the clamp overshoots
Vnotch notch 0 PWL(0 0 1.0u 0 1.2u 1 2.0u 1 2.2u 0)
Vpdwave pdwave 0 0

* START
* The rail starts under the clamp's knee with the multiplier's stages at their share of it, and every other node
* empty, so the carrier pumps the rail up to the clamp while the blocks start. Empty stages would put the whole
* rail across XD4, and a rail started at the clamp's level overshoots while the shunt's gate charges.
.ic v(vrect)={rail0} v(xmacro.xcstore.1)={rail0}
.ic v(xmacro.xmultiplier.n1)={rail0/4} v(xmacro.xmultiplier.xc1.1)={rail0/4}
.ic v(xmacro.xmultiplier.n2)={rail0/2} v(xmacro.xmultiplier.xc2.1)={rail0/2}
.ic v(xmacro.xmultiplier.n3)={3*rail0/4} v(xmacro.xmultiplier.xc3.1)={3*rail0/4}

.option method=trap reltol=1e-3 vntol=1e-5 abstol=1e-10 trtol=10
.tran 5n 3u 0 65p uic
.end
