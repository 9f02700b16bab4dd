device_carrier: whole macro at +10 dBm from the 50 ohm source, in power-down, then running with a 100% notch
.param pin_dbm=10 rail0=2.2 t_release=2u t_notch=13u
.include $ROOT/benches/parts/source.inc
.include $ROOT/benches/parts/loads.inc
.include $ROOT/benches/parts/match.inc
.include $ROOT/ip/haawakefront.spice

Xfixture rf vldo pd rst_n dout notch pdwave vrect 0 macro_fixture pin_dbm={pin_dbm} depth=1
Xmacro rf vrect vldo pd rst_n dout 0 haawakefront

* STIMULUS
* PD is held high under the carrier while the rail pumps up to the clamp, then released. RST_N rises
* within 10 us of the release at every corner, so the 0.8 us notch (0.2 us edges) comes 11 us after it,
* with the blocks regulating, and the carrier returns 1 us before the end, when the clamp overshoots.
Vpdwave pdwave 0 PWL(0 1 {t_release} 1 {t_release+10n} 0)
Vnotch notch 0 PWL(0 0 {t_notch} 0 {t_notch+0.2u} 1 {t_notch+1u} 1 {t_notch+1.2u} 0)

* START
* The rail starts under the clamp's knee with the multiplier's stages at their share of it, and every other node
* empty. Empty stages would put the whole rail across XD4, and a rail started at the clamp's level overshoots
* while the shunt's gate charges.
.ic v(vrect)={rail0} v(xmacro.xcstore.1)={rail0}
.ic v(xmacro.xmultiplier.n1)={rail0/4} v(xmacro.xmultiplier.xc1.1)={rail0/4}
.ic v(xmacro.xmultiplier.n2)={rail0/2} v(xmacro.xmultiplier.xc2.1)={rail0/2}
.ic v(xmacro.xmultiplier.n3)={3*rail0/4} v(xmacro.xmultiplier.xc3.1)={3*rail0/4}

* The frame benches' 100 ps step runs the wake-up in 60% of the CPU time of 65 ps. It gave the same
* device maxima at tt and put the lowest well 23 mV lower, on the safe side.
.include $ROOT/benches/parts/step.inc
.tran 5n 15.2u 0 100p uic
.end
