model noise: the comparator's input-referred noise from .noise, an estimate
* Both inputs at the -6 dBm AVG level; noise at the first stage's output o1, referred to FILT's input.
* ngspice has no periodic noise analysis, and the comparator switches, so this is an estimate.
.param level=0.13
.include $ROOT/benches/parts/demod_drive.inc

Vsupply vldo 0 {vldo}
Xbias ib 0 bias_sink
Vinp inp 0 {level}
Vinn inn 0 dc {level} ac 1
Xdut inp inn out vldo ib 0 demod_comparator

.control
noise v(xdut.o1) Vinn dec 20 1k 100meg
setplot noise2
echo "noise $&inoise_total"
.endc
.end
