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

Whole-macro figures come from one `signoff sim signoff/haawakefront.toml rf_decode` of this commit's
schematics, all seven points of the locked rows at their corners (the "rf_decode sim" below). The
demodulator configuration's rows come from a `signoff sim signoff/demod.toml demod_frame demod_cw` of
this commit's layout, on the extracted demodulator (the "demodulator sim"). Other figures come from a
`signoff sim` of one bench, named beside it. A whole `signoff run` of both configurations is made by
`.ci/run`. In a clean-clone CI run of this work the demodulator's configuration ended SIGNOFF PASS and
the macro's SIGNOFF OPEN, with exactly the rows of `signoff/pending` open, and its figures agreed with
those below. Everything not met is listed in `signoff/pending`.

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| function_typical, decode_low: bit errors, -6 dBm, 80% | 0 | 0 | tt, slow, fast | rf_decode sim, schematic |
| decode_high: bit errors, +10 dBm, 100% | 0 | 0 | tt, slow, fast | rf_decode sim, schematic |
| pulse_low: -6 dBm | 0.3 us | 0.255 us (tt 0.213, slow 0.165) | fast | rf_decode sim, schematic |
| pulse_high: +10 dBm | 0.3 us | 0.145 us (tt 0.115, slow 0.080) | fast | rf_decode sim, schematic |
| ldo_low, ldo_high | 5% | 2.31% at -6 dBm, 3.46% at +10 dBm | fast | rf_decode sim, schematic |
| rail_high | 3.0 V | 2.898 V | slow | rf_decode sim, schematic |
| wake_low, wake_high | 20 us | 9.17 us at -6 dBm, 9.69 us at +10 dBm | slow | rf_decode sim, schematic |
| wake_pulse_decode, wake_pulse_width (own) | 0, 0.3 us | 3 errors, 12.5 us: delimiter, data-0 and data-1 missed | tt | wake_pulse, signoff sim, schematic, not met |
| decode_sensitivity (stretch): -9 dBm | 0 | 0 errors, 0.150 us | tt | rf_decode sim, schematic |
| reference_startup, both cases | 10 us | 3.96 us (3.0 V rail case 2.29 us at slow, was 36.9 us) | fast | startup, signoff sim, each corner, schematic |
| quiescent_current, PD released by an edge | 6 uA | 2.39 uA, RST_N high, VLDO 1.0997 V | tt | quiescent, signoff sim, schematic |
| powerdown_current | 300 nA | 88.1 nA | fast, 70 C | pdown, signoff sim, every corner at 0 and 70 C, schematic |
| ldo_stability | 45 deg | 54.7 deg | slow | ldo_loop, signoff sim, schematic |
| ldo_mismatch, 30 samples | 5% | 0.696% | tt | ldo_dc, signoff sim, schematic |
| decode_mismatch, pulse_mismatch, 8 samples | 0, 0.3 us | 0 errors, 0.035 us | tt | demod_mc, demodulator alone, signoff sim, schematic |
| comparator_offset, comparator_hysteresis (reported), 30 samples | | offset -6.5 to +6.2 mV, hysteresis 28.4 to 35.0 mV (3 sigma) | tt | comparator, signoff sim, schematic |
| demod_frame (demodulator configuration) | 0.3 us | 0.120 us, 0 bit errors at every corner and both RF levels | fast, 2.4 V | demodulator sim, extracted |
| demod_cw_decode, demod_cw_pulse (own) | 0, 0.3 us | 0 errors, 0.176 us | slow | demodulator sim, extracted |
| device_hv_* (own) | 3.3 V | 3.027 V (the clamped rail) | slow | device_voltages, signoff sim, every corner, schematic |
| device_lv_* (own) | 1.65 V | 1.251 V (VLDO during start-up) | fast | device_voltages, signoff sim, every corner, schematic |
| device_well_forward (own) | -0.3 V | -0.986 V, ac while VLDO is down | slow | device_voltages, signoff sim, schematic, not met |
| ldo_skew (own) | 5% | 20.9%; three bandgap attempts in scratch decks held VLDO within 0.5% under the skews, but none is finished (design failures notes) | tt | skew, signoff sim, schematic, not met |
| model_decode, model_pulse, model_agreement | | | | model not built |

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
runs the demodulator frame at a corner on both netlists and compares DOUT edge by edge. The comparator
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

Every frame bench integrates with the trapezoidal rule, reltol 3e-3, trtol 10 and a 90 ps step limit,
about 12 points a carrier cycle. A demodulator frame at tt was run with 45, 90 and 110 ps limits outside
CI. Against 45 ps, 90 ps moved FILT by at most 0.15% and no DOUT edge by more than 1 ns, with half the
time points. A whole-macro frame at 45 ps was not finished, so the macro rests on the review's 3 us slice
(0.5% on FILT). In a 3 us slice of rf_decode at tt and -6 dBm, reltol 3e-3 took 11% fewer Newton
iterations than 1e-3 and moved FILT and ENV by 0.3%. Looser settings (reltol up to 1e-2, vntol 1e-4)
saved under 2% more, so about 3.3 iterations a time point is the floor.

Loading the devices took nearly 90% of a 3 us rf_decode slice at tt. A PSP MOS costs about 4.5 us a Newton
iteration and an rhigh segment about 0.8 us (fitted to slices of the demodulator's schematic and
extracted netlist), so the whole macro's 95 MOS set the cost of a frame, and the carrier sets the
number of time points. The figures below are CPU minutes from ngspice's own count in a clean-clone
`.ci/run` on this machine (the "CI run"), where the macro's configuration ran ten jobs on the eight
cores and the demodulator's seven.

| Bench | Runs | CPU minutes a run | Where measured |
|---|---|---|---|
| rf_decode | 7 | 24.8 at -9 dBm, 26.8 to 27.2 at -6 dBm, 31.3 to 32.0 at +10 dBm | CI run |
| wake_pulse | 1 | 15.9 | CI run |
| fieldon | 1 | 11.4 | CI run |
| demod_mc, demodulator alone | 8 samples | 3.4 to 3.8 | CI run |
| demod_frame and demod_cw, extracted, KLU | 7 | 8.3 to 9.1 | CI run |
| device_voltages | 3 | 2.3 to 2.4 wall | CI run, from its files' times |
| startup, comparator, ldo_dc, ldo_loop, pdown, quiescent, skew | 1 to 30 | under 0.5 wall | CI run; skew from its files' times |

The CI run took 36.9 minutes of wall time and 280 CPU minutes (279.4 in the two sign-off runs), over
the 250 that the project aims at, and the three +10 dBm rf_decode runs are over the 30 minutes allowed
for one run. Machines differ, too: the machine of an earlier CI ran an extracted demodulator frame of
the earlier layout in about 23 minutes, where this one took 9.6 in a run by hand. This stands in `signoff/pending` as
run_time. `.ci/run` starts the macro's configuration with two jobs more than there are cores, so that
its late whole-macro runs do not wait behind the mismatch samples, and the demodulator's once no more
than three quarters of the cores run ngspice. `scripts/cpu_minutes.py` prints the CPU minutes of each
configuration and the wall minutes of every run.

## Running it

The sign-off command `signoff` is a tool the project needs. It is installed on the project's machines
and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
Everything not met yet is listed in `signoff/pending`.

On a fresh machine with the kit at `$PDK_ROOT/ihp-sg13g2`, ngspice 45 and `signoff`:

```
make rf_decode      # the main bench, rf_decode at typical (three input levels, about 22 to 27 CPU minutes each)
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
