model window: the precharge window against ptap, five demodulators without a carrier
* XMsw lets go of AVG once pre, decaying from VLDO after RST_N rises, comes within a turn-off voltage of
* ptap. That depends on pre and ptap at that moment only, so the run needs no carrier: each peak hold
* starts at its own level and decays through the run, and the five demodulators let go at ptap levels
* from below the -6 dBm one to the +10 dBm one. A 960 MHz carrier would cost some 5 CPU minutes a level.
* The peak holds start up to 3.3 V, so that the highest still lets go near 0.37 V at tt; XD3 then sees
* 2.9 V (ac sits at 0.46 V at tt), under the hv device's 3.3 V. The model bench takes each release as the
* one that leaves the model's AVG where this run's ends. RF is at ground through 50 ohm, and RST_N rises at 2 us.
.param peak1=1.7 peak2=2.1 peak3=2.5 peak4=2.9 peak5=3.3
.include $ROOT/benches/parts/demod_drive.inc

Vsupply vldo 0 {vldo}
Xreset rst_n vldo 0 reset_driver release=2u

* DEMODULATORS
.subckt window_demod vldo rst_n
Rrf rf 0 50
Xbias ib 0 bias_sink
Xdemod rf vldo ib rst_n dout 0 demod
* DOUT is held at VLDO to keep XMfz on as between notches, because without a carrier the comparator flags a notch
Vhold vldo dout 0
.ends

X1 vldo rst_n window_demod
X2 vldo rst_n window_demod
X3 vldo rst_n window_demod
X4 vldo rst_n window_demod
X5 vldo rst_n window_demod

.ic v(x1.xdemod.peak)={peak1} v(x2.xdemod.peak)={peak2} v(x3.xdemod.peak)={peak3} v(x4.xdemod.peak)={peak4}
+ v(x5.xdemod.peak)={peak5}

.include $ROOT/benches/parts/step.inc

.control
save v(rst_n) v(x1.xdemod.pre) v(x1.xdemod.ptap) v(x1.xdemod.avg) v(x1.xdemod.div2) v(x2.xdemod.ptap) v(x2.xdemod.avg) v(x2.xdemod.div2) v(x3.xdemod.ptap) v(x3.xdemod.avg) v(x3.xdemod.div2) v(x4.xdemod.ptap) v(x4.xdemod.avg) v(x4.xdemod.div2) v(x5.xdemod.ptap) v(x5.xdemod.avg) v(x5.xdemod.div2)
tran 50n 100u 0 100n
linearize
* flat names, because the table's reader keeps what follows the last dot
let pre = v(x1.xdemod.pre)
let ptap1 = v(x1.xdemod.ptap)
let avg1 = v(x1.xdemod.avg)
let div2_1 = v(x1.xdemod.div2)
let ptap2 = v(x2.xdemod.ptap)
let avg2 = v(x2.xdemod.avg)
let div2_2 = v(x2.xdemod.div2)
let ptap3 = v(x3.xdemod.ptap)
let avg3 = v(x3.xdemod.avg)
let div2_3 = v(x3.xdemod.div2)
let ptap4 = v(x4.xdemod.ptap)
let avg4 = v(x4.xdemod.avg)
let div2_4 = v(x4.xdemod.div2)
let ptap5 = v(x5.xdemod.ptap)
let avg5 = v(x5.xdemod.avg)
let div2_5 = v(x5.xdemod.div2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata window.dat v(rst_n) pre ptap1 avg1 div2_1 ptap2 avg2 div2_2 ptap3 avg3 div2_3 ptap4 avg4 div2_4 ptap5 avg5 div2_5
.endc
.end
