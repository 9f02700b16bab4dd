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
.include $ROOT/benches/parts/loads.inc

Vsupply vldo 0 {vldo}
Xreset rst_n vldo 0 reset_driver release=2u

* DEMODULATORS
Rrf1 rf1 0 50
Xbias1 ib1 0 bias_sink
X1 rf1 vldo ib1 rst_n dout1 0 demod
Xload1 dout1 vldo 0 logic_load

Rrf2 rf2 0 50
Xbias2 ib2 0 bias_sink
X2 rf2 vldo ib2 rst_n dout2 0 demod
Xload2 dout2 vldo 0 logic_load

Rrf3 rf3 0 50
Xbias3 ib3 0 bias_sink
X3 rf3 vldo ib3 rst_n dout3 0 demod
Xload3 dout3 vldo 0 logic_load

Rrf4 rf4 0 50
Xbias4 ib4 0 bias_sink
X4 rf4 vldo ib4 rst_n dout4 0 demod
Xload4 dout4 vldo 0 logic_load

Rrf5 rf5 0 50
Xbias5 ib5 0 bias_sink
X5 rf5 vldo ib5 rst_n dout5 0 demod
Xload5 dout5 vldo 0 logic_load

.ic v(x1.peak)={peak1} v(x2.peak)={peak2} v(x3.peak)={peak3} v(x4.peak)={peak4} v(x5.peak)={peak5}

.include $ROOT/benches/parts/step.inc

.control
save v(rst_n) v(x1.pre) v(x1.ptap) v(x1.avg) v(x1.div2) v(x2.ptap) v(x2.avg) v(x2.div2) v(x3.ptap) v(x3.avg) v(x3.div2) v(x4.ptap) v(x4.avg) v(x4.div2) v(x5.ptap) v(x5.avg) v(x5.div2)
tran 50n 100u 0 100n
linearize
* flat names, because the table's reader keeps what follows the last dot
let pre = v(x1.pre)
let ptap1 = v(x1.ptap)
let avg1 = v(x1.avg)
let div2_1 = v(x1.div2)
let ptap2 = v(x2.ptap)
let avg2 = v(x2.avg)
let div2_2 = v(x2.div2)
let ptap3 = v(x3.ptap)
let avg3 = v(x3.avg)
let div2_3 = v(x3.div2)
let ptap4 = v(x4.ptap)
let avg4 = v(x4.avg)
let div2_4 = v(x4.div2)
let ptap5 = v(x5.ptap)
let avg5 = v(x5.avg)
let div2_5 = v(x5.div2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata window.dat v(rst_n) pre ptap1 avg1 div2_1 ptap2 avg2 div2_2 ptap3 avg3 div2_3 ptap4 avg4 div2_4 ptap5 avg5 div2_5
.endc
.end
