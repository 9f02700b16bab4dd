# haawakefront

haawakefront is an IHP SG13G2 hard macro: the harvesting and downlink front end of a passive UHF tag
for a disposable wearable patch. A 960 MHz carrier from the antenna's match charges a rectified rail,
which is clamped at 3.0 V and regulated to a 1.1 V baseband supply. A power-on reset releases the
baseband, and an ASK demodulator turns the reader's PIE notches into a logic stream. A power-down pin
stops the supply blocks, and the wake-up from it is defined. The demodulator is the macro's own
technique: a separate single-stage rectifier, a divider that sets the envelope's fall time, an
averaging node that is precharged from a peak hold on wake and for a window after it, held while a
notch is flagged, and a comparator whose hysteresis is set by a steered share of its tail current.

```
 50 ohm source --- match --+--> multiplier --> VRECT --+-- clamp
 (bench)          (bench)  |                           +-- C_STORE 0.6 nF
                           |                           +-- reference --VREF, bias--> ldo --> VLDO --> 220k || 100 pF
                           |   PD ---------------------+------^--------------^-------+      |
                           |                                                         +-> por --> RST_N
                           +--> demod: doubler, divider, filter, averaging node, comparator --> DOUT
```

## Results

Both configurations' rows come from a clean-clone `.ci/run` of commit fe80e06 on this machine (the
"CI run"). The macro's rows simulate every block's schematic with the demodulator's layout, from
Magic's extraction reduced as described below ("reduced"). In the CI run the demodulator's
configuration ended SIGNOFF PASS, and the macro's configuration ended SIGNOFF OPEN with ldo_skew its
one open row. Everything not met is listed in `signoff/pending`. The datasheet, with min, typical and max
over the corners and the main curves, is doc/datasheet.rst.

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| function_typical, decode_low: bit errors, -6 dBm, 80% | 0 | 0 | tt, slow, fast | CI run, reduced |
| decode_high: bit errors, +10 dBm, 100% | 0 | 0 | tt, slow, fast | CI run, reduced |
| pulse_low: -6 dBm | 0.3 us | 0.155 us (tt 0.121, fast 0.145) | slow | CI run, reduced |
| pulse_high: +10 dBm | 0.3 us | 0.161 us (tt 0.145, fast 0.140) | slow | CI run, reduced |
| ldo_low, ldo_high | 5% | 1.69% at -6 dBm, 1.90% at +10 dBm (tt 1.30 and 1.53, slow 1.00 and 1.27) | fast | CI run, reduced |
| ldo_low, ldo_high at the passives-against-MOS crossings, 0 and 70 C (recorded, no row) | 5% | 2.93%, 0 bit errors, pulse error at most 0.170 us | ff MOS, wcs passives, 0 C, +10 dBm | `make crossings`, reduced (doc/crossings.rst) |
| rail_high | 3.0 V | 2.894 V | slow | CI run, reduced |
| rail_high at the crossings (recorded, no row) | 3.0 V | 3.122 V, not met | ss MOS, bcs passives, 70 C | `make crossings`, reduced (doc/crossings.rst) |
| wake_low, wake_high | 20 us | 8.79 us at -6 dBm, 9.05 us at +10 dBm | slow | CI run, reduced |
| wake_pulse_decode, wake_pulse_width (own), -6 dBm | 0, 0.3 us | 0 errors, 0.075 us | tt | CI run, reduced |
| the same case at +10 dBm on a 2.8 V rail (recorded, no row) | 0, 0.3 us | 0 errors, 0.375 us at tt; the delimiter found 2.28 us late at slow | tt, slow | wake_pulse deck outside CI (doc/top_span.rst), reduced, not met |
| top of the span: +10 dBm, 80% at every corner, +5 and 0 dBm at fast (recorded, no row) | 0, 0.3 us | 0 errors, 0.166 us (0 dBm, fast) | fast | `make top_span`, doc/top_span/second_threshold.txt, reduced |
| decode_sensitivity (stretch): -9 dBm | 0 | 0 errors | tt | CI run, reduced |
| por_fieldon (stretch) | 25 us | 20.5 us | tt | CI run, reduced |
| reference_startup, both cases | 10 us | 4.87 us (tt 3.48, fast 2.82) | slow | CI run, schematic |
| reference_stability (own), follower loop, rail from 1.5 to 3.0 V | 45 deg | 63.7 deg (tt 65.7, slow 67.4) | fast | CI run, schematic |
| quiescent_current, PD released by an edge | 6 uA | 2.38 uA, RST_N high, VLDO within 5% | tt | CI run, schematic |
| powerdown_current | 300 nA | 57.4 nA | fast, 70 C | CI run, schematic, every corner at 0 and 70 C |
| powerdown_current at the crossings | 300 nA | 145.6 nA, worst of 30 mismatch samples 160.7 nA | ff MOS, wcs passives, 70 C | `make crossings`, schematic (doc/crossings.rst) |
| ldo_stability, worst of the rail from 1.5 to 3.0 V with and without the demodulator's 6.7 uA draw | 45 deg | 62.9 deg at a 3.0 V rail with the full draw (tt 65.4, fast 66.1) | slow | CI run, schematic |
| ldo_mismatch, 30 samples | 5% | 1.77% | tt | CI run, schematic |
| decode_mismatch, pulse_mismatch, 8 samples | 0, 0.3 us | 0 errors, 0.260 us | tt | CI run, demodulator alone, reduced |
| comparator_offset, comparator_hysteresis (reported), 30 samples | | offset -4.6 to +5.0 mV, hysteresis 15.5 to 19.2 mV (3 sigma) | tt | CI run, schematic |
| demod_frame (demodulator configuration) | 0.3 us | 0.239 us, 0 bit errors at every corner and both RF levels | fast, 1.1 V | CI run, reduced |
| demod_cw_decode, demod_cw_pulse (own) | 0, 0.3 us | 0 errors, 0.297 us | slow | CI run, reduced |
| demod_top_span_decode, demod_top_span_pulse (own), 2.14 V peak, 25.8% depth | 0, 0.3 us | 0 errors, 0.080 us (tt 0.075, slow 0.061) | fast | CI run, reduced |
| device_hv_* (own), power-down under +10 dBm, running through a 100% notch, release on 3.0 V | 3.3 V | 3.187 V (the rail in power-down under the carrier) | slow | CI run, reduced |
| device_lv_* (own) | 1.65 V | 1.498 V, the reference's ml from source to drain while the start-up kick holds dl low on a 3.0 V rail (tt 1.417, fast 1.305) | slow | CI run, reduced |
| device_well_forward (own) | -0.3 V | -0.263 V, the multiplier's XD3 well in power-down under the carrier, where VLDO stayed between -6.2 and +67 mV in the CI run of 8d35a93 | slow | CI run, reduced |
| ldo_skew (own) | 5% | 22.4% with lv fast against hv slow; three bandgap attempts in scratch decks held VLDO within 0.5% under the skews, but none is finished (design failures notes) | tt | CI run, schematic, not met |
| model_decode, model_pulse: -6 to +10 dBm, 80% and 100% | 0, 0.3 us | 0 errors at every corner, 0.114 us (tt 0.096, slow 0.090) | fast | CI run, model |
| model_agreement | 0.1 us | 0.074 us (tt 0.050, slow 0.038) | fast | CI run, model against the reduced extraction |

The demodulator is drawn (layout/demod.tcl). A `signoff run signoff/demod.toml --only drc,lvs,pex,faults`
of this layout passes the kit's KLayout DRC with no error, LVS in netgen, capacitance-only extraction
and both planted layout faults, caught by LVS: the comparator's inputs crossed at the pair, and the
doubler clamp's deep n-well tub left out. Its area is 63,367 um2. Magic's extraction of it holds
40 MOS (every finger and the pair's halves count one by one, six of them shorted dummies), 203 rhigh
segments (90 of them the averaging resistor, 88 the precharge timer's) and 1,621 wiring capacitors.

Every bench that holds the demodulator, in both configurations, simulates that extraction reduced by
`haawakefront.reduce` (`make extracted`). The reduction drops the shorted dummies, merges parallel
fingers and parallel MIM capacitors into one device each, and cuts each resistor chain into a piece
of one and of two segments at each end and one piece between, so the averaging resistor's 90
segments become 5. One wiring capacitor on a merged node is shared between its piece's ends by
position, and a coupling under 0.1 fF between two nets goes to ground at both ends (703 of 979).
That leaves 23 MOS, 27 rhigh and 520 capacitors. `make reduction` runs the
demodulator frame at a corner on both netlists and compares DOUT edge by edge. At tt on the layout
before the threshold change its Magic runs against the reduced netlist gave a largest difference of 1.1 ns at an RF peak of
1.1 V and 4.5 ns at 2.4 V, where the reduced half was run again after the chains were cut to five
pieces. That reduced half took 215 s against 248 s with the chains cut as before, both on a machine
shared with other runs. The comparator bench alone keeps the comparator's schematic.

![demodulator layout](doc/demod_layout.png)

The crossings of process, temperature and rail are in doc/crossings.rst (`make crossings`): the
supply blocks' benches on schematics, and rf_decode's two frames, reduced, where the passives cross
the MOS at 0 and 70 C.

![rf_decode at tt, -6 dBm, 80% depth](doc/rf_decode_tt_m6dbm.png)

The plot is the rf_decode run at tt, -6 dBm and 80% depth of the CI run (reduced). The rail
starts at 1.8 V, PD falls at 2 us, RST_N rises 6.3 us later and the delimiter starts at 21.5 us.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| RF | input | about 2 V peak at +10 dBm | carrier from the match |
| VSS | ground | 0 | substrate and RF ground |
| VRECT | supply out | 1.5 to 3.0 V | rectified rail, C_STORE inside the macro |
| VLDO | supply out | 1.1 V | baseband supply, load 220 kohm and 100 pF, held at VSS in power-down |
| PD | input | VRECT CMOS | 1 = power-down, 0 = run |
| RST_N | output | VLDO CMOS | 0 = reset |
| DOUT | output | VLDO CMOS | 1 = carrier, 0 = notch, held at 1 during reset |

## Blocks

| Block | File | MOS | What it is |
|---|---|---|---|
| multiplier | ip/multiplier.spice | 4 | Dickson, first diode an hv NMOS in an isolated p-well, the others hv PMOS with each n-well on its own cathode |
| clamp | ip/clamp.spice | 3 | hv PMOS sense stack into rhigh, wide hv NMOS shunt at the rated 0.6 um length, gate coupled to the rail |
| reference | ip/reference.spice | 26 | weak-inversion beta multiplier, VREF = Vsg(hv) - Vsg(lv) with the lv device's drain held below its gate by an lv follower that drives VREF, capacitive start-up kick held until ng and t are up |
| ldo | ip/ldo.spice | 18 | PMOS-input PI error amplifier, mirror gate drive, hv PMOS pass device, rhigh divider, VLDO pulled to VSS in power-down |
| por | ip/por.spice | 22 | VLDO detector with hysteresis, current-into-capacitor delay, Schmitt trigger, PD pull-downs |
| demod | ip/demod.spice | 23 | capacitive attenuator and doubler clamped to VLDO (clamp in a deep n-well tub), divider and filter, 100 us averaging node, peak-hold precharge held after reset by an RC on its switch's gate and opened while DOUT flags a notch (24 to 51 us from +10 to -6 dBm over the corners in the model bench's window run, shorter as the field rises; at fast the +10 dBm window is extrapolated), steered-hysteresis OTA with a window of 1/12 of its tail; drawn in layout/demod.tcl, simulated from its reduced extraction |
| haawakefront | ip/haawakefront.spice | | top level with C_STORE |

The bench's pi match has a series 76.4 nH inductor with a Q of 30 and a 0.255 pF load-side capacitor,
tuned at typical and -6 dBm for the most multiplier current, again after the demodulator's attenuator was added. Its source-side capacitor tuned to zero.

## Simulation cost

Every frame bench integrates with the trapezoidal rule, reltol 3e-3, trtol 10 and KLU
(benches/parts/step.inc). The macro's benches limit the step to 100 ps, about 10 points a carrier
cycle, and the benches of the demodulator alone to 150 ps, which moved no DOUT edge of a demodulator
frame at slow or fast by more than 0.36 ns against 100 ps. In a 3 us slice of rf_decode at tt and
-6 dBm, from the start of the frame, FILT and ENV read 5 to 6% low against 45 ps, and 4% low at 90 ps,
because a coarser step samples the carrier's peaks less well (design failures notes). reltol 3e-3 took
11% fewer Newton iterations than 1e-3. Looser settings saved under 2% more, so about 3.3 iterations a
time point is the floor. Without KLU, ngspice's default solver ran the decks that hold the extracted
demodulator several times slower.

Loading the devices takes about 80% of a frame, so its cost follows the device count, and the
carrier sets the number of time points. The figures below are CPU minutes of each ngspice process,
read with ps every 15 s while the clean-clone CI run of 0229294 went on (outside `.ci/run`, which
records each configuration's total). Nothing else ran on the machine during that run. The last
column is the wall time of each run in the CI run of fe80e06, as `scripts/cpu_minutes.py` prints it;
each ngspice run uses one thread, so its CPU time is no more than its wall time.

| Bench | Runs | CPU minutes a run | Where measured | Wall minutes a run, CI run of fe80e06 |
|---|---|---|---|---|
| rf_decode | 7 | 21.2 at -9 dBm, 22.0 to 22.6 at -6 dBm, 26.1 to 26.6 at +10 dBm | CI run of 0229294 | 18.5 to 25.4 |
| wake_pulse | 1 | 13.5 | CI run of 0229294 | 12.0 |
| fieldon | 1 | 9.3 | CI run of 0229294 | 8.1 |
| demod_mc, demodulator alone, reduced | 8 samples | 2.1 to 2.4 | CI run of 0229294 | 2.2 to 2.6 |
| demod_frame, demod_cw and demod_top, reduced | 10 | 2.2 to 3.0 | CI run of 0229294 | 2.0 to 2.8 |
| model bench (block runs and the demod_mc frame) | 3 corners | about 6.4 (front 3.3 to 3.5, edges 0.8, comparator under 0.1, transistor frame 2.1 to 2.4) | CI run of 0229294 | |
| device_voltages | 3 corners | 6.4 to 6.6 (the 15 us carrier deck) | CI run of 0229294 | |
| startup, ldo_dc, ldo_loop, pdown, quiescent, skew | 1 to 30 | under 0.3 | CI run of 0229294 | 0.0 to 0.2 (skew not timed) |
| comparator, 10 ns steps | 30 samples | 0.42 | ngspice alone, one sample at tt | 0.3 to 0.4 |
| reference_loop | 3 corners | 0.08 | ngspice alone at tt | 0.1 |
| crossings, eight rf_decode frames at the passive crossings (outside CI) | 8 | 22.7 to 28.1 | `make crossings CORES=8`, eight frames sharing the 8 cores | |
| clamp, demod_draw (no row, so not run by `signoff run`) | 1 a corner | 0.1 to 0.6 | signoff sim | |
| top_span, five rf_decode runs with 80% notches (outside CI) | 5 | 26.3 to 29.1 (ngspice's analysis time, 11 runs sharing the 8 cores, reduction before the five-piece chains) | `make top_span LABEL=first_threshold` | |
| wake_pulse at +10 dBm on a 2.8 V rail (outside CI) | 1 a case | 16.0 to 16.3 | hand runs of the wake_pulse deck (doc/top_span.rst) | |
| make sweep (model bench at every corner and the model's sweeps, outside CI) | 3 corners | 6.1 at tt; 13.0 for slow and fast together | `make sweep` into doc/sweep | |

The CI run of fe80e06 took 49.5 minutes of wall time and 267.9 CPU minutes (244.7 for the macro's
configuration, 23.3 for the demodulator's), and no run took more than 25.4 minutes of wall time
against the 30 CPU minutes allowed for one run. The comparator bench's 10 ns steps cost about 6 CPU
minutes more than its former 20 ns steps (30 samples at about 25 against 12 CPU seconds, one
sample run alone at tt). The CI run of 0229294 had taken 290.8 CPU minutes, with
the machine about an eighth slower that day than in the clean-clone run of bffc5dc (a 2 us slice of
rf_decode at tt, run alone, took 33.3 CPU seconds before the run of bffc5dc and 37.4 after the run
of 0229294). On such a day the budget of 300 keeps only 3% of spare. The seven locked
rf_decode runs take three fifths of the whole. `.ci/run` gives the demodulator's configuration a
quarter of the cores and the macro's the rest, so no more ngspice runs than cores share the machine.
`scripts/cpu_minutes.py` prints the CPU minutes of each configuration and the wall minutes of every
run.

## Running it

The sign-off command `signoff` is a tool the project needs. It is installed on the project's machines
and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
Everything not met yet is listed in `signoff/pending`.

On a fresh machine with the kit at `$PDK_ROOT/ihp-sg13g2`, ngspice 45 and `signoff`:

```
make rf_decode      # the main bench, rf_decode at typical (three input levels, about 20 to 26 CPU minutes each)
make test           # the tests of the measurement and reduction code (pytest)
make extracted      # the demodulator's GDS from layout/demod.tcl, its extraction and the reduced netlist
make top_span LABEL=name  # the macro at +10 dBm with 80% notches at every corner and at 0 and +5 dBm at fast (outside CI)
```

`bash .ci/run` installs what it uses, runs the tests, runs `signoff run` on each configuration in
`signoff/` and prints `signoff/pending`. Any bench at one corner runs with
`make bench BENCH=startup CORNER=slow`.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | the six blocks and the top level |
| benches/ | ngspice decks, one a bench, and bench parts (source, match, loads) |
| haawakefront/ | frame definition, the measurement that decodes DOUT, the reduction of the extracted demodulator |
| scripts/ | frame generator, skew bench, plot |
| tests/ | pytest tests, generated stimulus in tests/cases, planted faults in tests/faults |
| signoff/ | configuration, the locked limits' copy, pending list |
| doc/ | design review table, design failures, plots |
