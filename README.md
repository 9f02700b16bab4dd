# haawakefront

haawakefront is an IHP SG13G2 hard macro: the harvesting and downlink front end of a passive UHF tag
for a disposable wearable patch. A 960 MHz carrier from the antenna's match charges a rectified rail,
which is clamped at 3.0 V and regulated to a 1.1 V baseband supply. A power-on reset releases the
baseband, and an ASK demodulator turns the reader's PIE notches into a logic stream. A power-down pin
stops the supply blocks, and the wake-up from it is defined. The demodulator is the macro's own
technique: a separate single-stage rectifier, a divider that sets the envelope's fall time, an
averaging node that is precharged from a peak hold on wake, and a comparator whose hysteresis is set
by a steered share of its tail current.

```
 50 ohm source --- match --+--> multiplier --> VRECT --+-- clamp
 (bench)          (bench)  |                           +-- C_STORE 0.6 nF
                           |                           +-- reference --VREF, bias--> ldo --> VLDO --> 220k || 100 pF
                           |   PD ---------------------+------^--------------^-------+      |
                           |                                                         +-> por --> RST_N
                           +--> demod: doubler, divider, filter, averaging node, comparator --> DOUT
```

## Results

The figures come from a clean-clone `.ci/run` of commit 8a3076c on this machine (the "CI run"). The
macro's rows simulate every block's schematic with the demodulator's layout, from Magic's extraction
reduced as described below ("reduced"). The demodulator configuration's rows simulate Magic's
extraction as it is ("extracted"). In that run the demodulator's configuration ended SIGNOFF PASS. The
macro's ended SIGNOFF FAIL, because pulse_low missed its limit at fast and was not yet in
`signoff/pending`. It has been listed there since, and every other row that failed was already listed.
No CI run was made after that change. Everything not met is listed in `signoff/pending`.

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| function_typical, decode_low: bit errors, -6 dBm, 80% | 0 | 0 | tt, slow, fast | CI run, reduced |
| decode_high: bit errors, +10 dBm, 100% | 0 | 0 | tt, slow, fast | CI run, reduced |
| pulse_low: -6 dBm | 0.3 us | 0.442 us (tt 0.165, slow 0.095), data-0 0.44 us short | fast | CI run, reduced, not met |
| pulse_high: +10 dBm | 0.3 us | 0.125 us (tt 0.079, slow 0.020) | fast | CI run, reduced |
| ldo_low, ldo_high | 5% | 2.33% at -6 dBm, 3.31% at +10 dBm | fast | CI run, reduced |
| rail_high | 3.0 V | 2.894 V | slow | CI run, reduced |
| wake_low, wake_high | 20 us | 9.18 us at -6 dBm, 9.74 us at +10 dBm | slow | CI run, reduced |
| wake_pulse_decode, wake_pulse_width (own) | 0, 0.3 us | 3 errors, 12.5 us: delimiter, data-0 and data-1 missed | tt | CI run, reduced, not met |
| decode_sensitivity (stretch): -9 dBm | 0 | 0 errors, 0.120 us | tt | CI run, reduced |
| por_fieldon (stretch) | 25 us | 20.5 us | tt | CI run, reduced |
| reference_startup, both cases | 10 us | 3.98 us (tt 2.20, slow 3.67) | fast | CI run, schematic |
| quiescent_current, PD released by an edge | 6 uA | 2.39 uA, RST_N high, VLDO within 5% | tt | CI run, schematic |
| powerdown_current | 300 nA | 88.1 nA | fast, 70 C | CI run, schematic, every corner at 0 and 70 C |
| ldo_stability | 45 deg | 54.7 deg | slow | CI run, schematic |
| ldo_mismatch, 30 samples | 5% | 0.696% | tt | CI run, schematic |
| decode_mismatch, pulse_mismatch, 8 samples | 0, 0.3 us | 0 errors, 0.044 us | tt | CI run, demodulator alone, reduced |
| comparator_offset, comparator_hysteresis (reported), 30 samples | | offset -5.2 to +5.2 mV, hysteresis 28.1 to 33.7 mV (3 sigma) | tt | comparator, signoff sim after the CI run, schematic |
| demod_frame (demodulator configuration) | 0.3 us | 0.120 us, 0 bit errors at every corner and both RF levels | fast, 2.4 V | CI run, extracted |
| demod_cw_decode, demod_cw_pulse (own) | 0, 0.3 us | 0 errors, 0.176 us | slow | CI run, extracted |
| device_hv_* (own) | 3.3 V | 3.026 V (the clamped rail) | slow | CI run, reduced |
| device_lv_* (own) | 1.65 V | 1.251 V (VLDO during start-up) | fast | CI run, reduced |
| device_well_forward (own) | -0.3 V | -0.937 V, ac while VLDO is down | slow | CI run, reduced, not met |
| ldo_skew (own) | 5% | 20.9%; three bandgap attempts in scratch decks held VLDO within 0.5% under the skews, but none is finished (design failures notes) | tt | CI run, schematic, not met |
| model_decode, model_pulse, model_agreement | | | | model not built |

pulse_low held on the schematic demodulator (0.255 us at fast in the previous sign-off run, at a 90 ps
step, and again at 100 ps in a run after the CI run) and fails on its layout. On the reduced extraction the
first data-0 after the delimiter comes out 0.44 us short at 100 ps and 0.55 us short at 90 ps, and on
Magic's extraction as it is 0.47 us short, so that pulse's edge crosses the threshold with little
overdrive on the layout. Its fix is open (design failures notes).

The demodulator is drawn (layout/demod.tcl). A `signoff run signoff/demod.toml --only drc,lvs,pex`
and `--only faults` of this layout pass the kit's KLayout DRC with no error, LVS in netgen,
capacitance-only extraction and the planted layout fault (the comparator's inputs crossed at the pair,
caught by LVS). Its area is 59,306 um2. The demodulator's configuration simulates Magic's extraction as
it is: 40 MOS (every finger and the pair's halves count one by one, six of them shorted dummies),
114 rhigh segments (90 of them the averaging resistor) and 919 wiring capacitors.

Every bench of the macro that holds the demodulator simulates the same extraction, reduced by
`haawakefront.reduce` (`make extracted`). The reduction drops the shorted dummies, merges parallel
fingers into one device, and cuts each resistor chain into pieces that double in size from each end,
so the averaging resistor's 90 segments become 11. Every wiring capacitor is kept, and one on a merged
node is shared between its piece's ends by position. That leaves 23 MOS and 28 rhigh. `make reduction`
runs the demodulator frame at a corner on both netlists and compares DOUT edge by edge. At tt the
largest difference was 4.9 ns at an RF peak of 1.1 V and 1.6 ns at 2.4 V. The comparator
bench alone keeps the comparator's schematic.

![demodulator layout](doc/demod_layout.png)

The crossings of process, temperature and rail are in doc/crossings.rst (`make crossings`, schematic).

![rf_decode at tt, -6 dBm, 80% depth](doc/rf_decode_tt_m6dbm.png)

The plot is the rf_decode run at tt, -6 dBm and 80% depth from the rf_decode sim (schematic). The rail
starts at 1.8 V, PD falls at 2 us, RST_N rises about 6.5 us later and the delimiter starts at 21.5 us.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| RF | input | about 2 V peak at +10 dBm | carrier from the match |
| VSS | ground | 0 | substrate and RF ground |
| VRECT | supply out | 1.5 to 3.0 V | rectified rail, C_STORE inside the macro |
| VLDO | supply out | 1.1 V | baseband supply, load 220 kohm and 100 pF |
| PD | input | VRECT CMOS | 1 = power-down, 0 = run |
| RST_N | output | VLDO CMOS | 0 = reset |
| DOUT | output | VLDO CMOS | 1 = carrier, 0 = notch, held at 1 during reset |

## Blocks

| Block | File | MOS | What it is |
|---|---|---|---|
| multiplier | ip/multiplier.spice | 4 | Dickson, first diode an hv NMOS in an isolated p-well, the others hv PMOS with each n-well on its own cathode |
| clamp | ip/clamp.spice | 3 | hv PMOS sense stack into rhigh, wide hv NMOS shunt, gate coupled to the rail |
| reference | ip/reference.spice | 22 | weak-inversion beta multiplier, VREF = Vsg(hv) - Vsg(lv), capacitive start-up kick held until ng and t are up |
| ldo | ip/ldo.spice | 17 | PMOS-input PI error amplifier, mirror gate drive, hv PMOS pass device, rhigh divider |
| por | ip/por.spice | 22 | VLDO detector with hysteresis, current-into-capacitor delay, Schmitt trigger, PD pull-downs |
| demod | ip/demod.spice | 23 | capacitive attenuator and doubler clamped to VLDO, divider and filter, 100 us averaging node, peak-hold precharge, steered-hysteresis OTA; drawn in layout/demod.tcl, simulated in the macro from its reduced extraction |
| haawakefront | ip/haawakefront.spice | | top level with C_STORE |

The bench's pi match has a series 76.4 nH inductor with a Q of 30 and a 0.255 pF load-side capacitor,
tuned at typical and -6 dBm for the most multiplier current, again after the demodulator's attenuator was added. Its source-side capacitor tuned to zero.

## Simulation cost

Every frame bench integrates with the trapezoidal rule, reltol 3e-3, trtol 10, KLU and a 100 ps step
limit, about 10 points a carrier cycle (benches/parts/step.inc). Against a 45 ps run, 100 ps moved no
DOUT edge of a demodulator frame at tt by more than 0.07 ns. In a 3 us slice of rf_decode at tt and
-6 dBm, from the start of the frame, FILT and ENV read 5 to 6% low against 45 ps, and 4% low at 90 ps,
because a coarser step samples the carrier's peaks less well (design failures notes). reltol 3e-3 took
11% fewer Newton iterations than 1e-3. Looser settings saved under 2% more, so about 3.3 iterations a
time point is the floor. Without KLU, ngspice's default solver ran the decks that hold the extracted
demodulator several times slower.

Loading the devices takes nearly 90% of a frame, so its cost follows the device count, and the
carrier sets the number of time points. The figures below are CPU minutes of each ngspice process,
read with ps every 15 s while the CI run went on (outside `.ci/run`, which records each configuration's
total). One more ngspice run, a scratch frame, shared the machine for most of the CI run.

| Bench | Runs | CPU minutes a run | Where measured |
|---|---|---|---|
| rf_decode | 7 | 20.1 at -9 dBm, 20.8 to 21.2 at -6 dBm, 25.2 to 26.2 at +10 dBm | CI run |
| wake_pulse | 1 | 12.4 | CI run |
| fieldon | 1 | 8.3 | CI run |
| demod_mc, demodulator alone, reduced | 8 samples | 3.0 to 4.0 | CI run |
| demod_frame and demod_cw, extracted | 7 | 6.0 to 7.1 | CI run |
| device_voltages | 3 | 1.7 to 1.8 wall | CI run, from its files' times |
| startup, comparator, ldo_dc, ldo_loop, pdown, quiescent, skew | 1 to 30 | under 0.3 wall | CI run; skew from its files' times |

The CI run took about 50 minutes of wall time and 267.9 CPU minutes (220.6 for the macro's
configuration, 47.4 for the demodulator's), over the 250 that the project aims at, so run_time stays in
`signoff/pending`. Every run is under 30 CPU minutes. The comparator bench ran there at a 50 ns step,
where one of its 30 samples stopped with a timestep too small. It is back at 20 ns with the rail's
store on VRECT, which costs a few CPU minutes more. `.ci/run` gives the demodulator's configuration a quarter of the cores and the macro's
the rest, so no more ngspice runs than cores share the machine. In a 3 us slice, eleven runs on the eight
cores took 7% more CPU time each than seven. `scripts/cpu_minutes.py` prints the CPU minutes of each
configuration and the wall minutes of every run.

## Running it

The sign-off command `signoff` is a tool the project needs. It is installed on the project's machines
and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
Everything not met yet is listed in `signoff/pending`.

On a fresh machine with the kit at `$PDK_ROOT/ihp-sg13g2`, ngspice 45 and `signoff`:

```
make rf_decode      # the main bench, rf_decode at typical (three input levels, about 20 to 26 CPU minutes each)
make test           # the tests of the measurement and reduction code (pytest)
make extracted      # the demodulator's GDS from layout/demod.tcl, its extraction and the reduced netlist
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
