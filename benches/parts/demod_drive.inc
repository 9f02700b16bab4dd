* RF AT THE DEMODULATOR PIN
* Carrier of rf_peak_v behind 50 ohm, envelope 1 - depth x notch, as the match delivers it to RF
.subckt rf_pin src notch vss rf_peak_v=1.25 depth=0.8
Bcarrier open vss V={rf_peak_v}*(1-{depth}*v(notch))*sin(2*3.14159265358979*960e6*time)
Rsource open src 50
.ends

* DEMODULATOR BIAS
* The reference's 6 x I0 output, 200 nA, with the output resistance of its hv mirror
.subckt bias_sink ib vss
Iib ib vss 200n
Rout ib vss 50Meg
.ends

* RESET FROM THE POR
* RST_N rises at release with the POR driver's 10 ns edge, on the supply's level
.subckt reset_driver rst_n supply vss release=5u
Vwave wave vss PWL(0 0 {release} 0 {release + 10n} 1)
Bdrive open vss V=v(supply)*v(wave)
Rdrive open rst_n 2k
.ends

* DEMODULATOR FIXTURE
* DC-fed VLDO, bias, RF, reset and the DOUT load around one demodulator
.subckt demod_fixture rf vldo ib rst_n dout notch vss supply_v=1.1 rf_peak_v=1.25 depth=0.8 release=5u
Vsupply supply vss {supply_v}
Rsupply supply vldo 10
Cdecouple vldo vss 100p
Xbias ib vss bias_sink
Xrf rf notch vss rf_pin rf_peak_v={rf_peak_v} depth={depth}
Xreset rst_n vldo vss reset_driver release={release}
Xdout_load dout vldo vss logic_load
.ends
