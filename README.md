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

The circuits changed after the last whole sign-off run: the reference's start-up, the multiplier's first
diode, the demodulator's doubler, divider and precharge tap, and the match's load-side capacitor. The
clean-clone CI run of this commit is the first `signoff run` on them. Until it is read, the whole-macro
figures below are those of the previous sign-off run, on the previous circuits, and are marked so. Every
other figure comes from a `signoff sim` run of one bench on this commit's schematics, named beside it.
Everything not met is listed in `signoff/pending`.

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| function_typical, decode_low: bit errors, -6 dBm, 80% | 0 | 0 | tt, slow, fast | previous sign-off run |
| decode_high: bit errors, +10 dBm, 100% | 0 | 0 at tt and fast, 5 at slow | slow | previous sign-off run, before the start-up fix |
| pulse_low, pulse_high | 0.3 us | 0.193 us, and 0.105 us at tt for +10 dBm | slow | previous sign-off run |
| ldo_low, ldo_high | 5% | 1.42%, and 1.41% at tt for +10 dBm | fast | previous sign-off run |
| rail_high | 3.0 V | 2.900 V | slow | previous sign-off run |
| wake_low, wake_high | 20 us | 9.00 us, and 17.2 us at tt for +10 dBm | slow | previous sign-off run |
| reference_startup, both cases | 10 us | 3.96 us (3.0 V rail case 2.29 us at slow, was 36.9 us) | fast | startup, each corner |
| quiescent_current, PD released by an edge | 6 uA | 2.11 uA, RST_N high, VLDO 1.0997 V | tt | quiescent |
| powerdown_current | 300 nA | 87.9 nA | fast, 70 C | pdown |
| ldo_stability | 45 deg | 54.7 deg | slow | ldo_loop |
| ldo_mismatch, 30 samples | 5% | 0.696% | tt | ldo_dc |
| decode_mismatch, pulse_mismatch | 0, 0.3 us | 0 errors, 0.021 us (nominal sample) | tt | demod_mc, demodulator alone |
| demod_frame (demodulator configuration) | 0.3 us | 0.095 us at 1.1 V peak, 0.020 us at 2.4 V | slow | demod_frame, schematic |
| demod_cw_decode, demod_cw_pulse (own) | 0, 0.3 us | 0 errors, 0.160 us, AVG started at 0.335 V | slow | demod_cw, schematic |
| device_hv_* (own) | 3.3 V | 3.026 V (the clamped rail) | slow | device_voltages, before the divider change |
| device_lv_* (own) | 1.65 V | 1.252 V (VLDO during start-up) | fast | device_voltages, before the divider change |
| device_well_forward (own) | -0.3 V | -0.98 V, ac while VLDO is down | slow | device_voltages, not met |
| ldo_skew (own) | 5% | 20.9% | tt | skew, not met |
| model_decode, model_pulse, model_agreement | | | | model not built |

The demodulator is drawn (layout/demod.tcl). It passes the kit's KLayout DRC with no error and LVS in
netgen in a `signoff run signoff/demod.toml --only drc,lvs` of this commit, and its area is 59,306 um2.
The planted layout fault (the comparator's inputs crossed at the pair) is caught by LVS, in a run of
the layout before the divider change. Its extracted netlist has 2.0 pF of wiring, 1.7 pF of it on the
inner nodes of the averaging resistor's 90 segments, and a frame on it took 22 minutes even with KLU.
The macro's rows therefore still simulate the demodulator's schematic, which has lost its estimated wire
loads, and this stands in `signoff/pending`.

![demodulator layout](doc/demod_layout.png)

The crossings of process, temperature and rail are in doc/crossings.rst (`make crossings`, schematic).

![rf_decode at tt, -6 dBm, 80% depth](doc/rf_decode_tt_m6dbm.png)

The plot is the rf_decode run at tt, -6 dBm and 80% depth from the same sign-off run (schematic). The rail
starts at 1.8 V, PD falls at 2 us, RST_N rises 6.7 us later and the delimiter starts at 21.5 us.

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
| demod | ip/demod.spice | 23 | capacitive attenuator and doubler clamped to VLDO, divider and filter, 100 us averaging node, peak-hold precharge, steered-hysteresis OTA; drawn in layout/demod.tcl |
| haawakefront | ip/haawakefront.spice | | top level with C_STORE |

The bench's pi match has a series 76.4 nH inductor with a Q of 30 and a 0.255 pF load-side capacitor,
tuned at typical and -6 dBm for the most multiplier current, again after the demodulator's attenuator was added. Its source-side capacitor tuned to zero.

## Simulation cost

Every frame bench integrates with the trapezoidal rule, reltol 1e-3, trtol 10 and a 90 ps step limit,
about 12 points a carrier cycle. A demodulator frame at tt was run with 45, 90 and 110 ps limits outside
CI. Against 45 ps, 90 ps moved FILT by at most 0.15% and no DOUT edge by more than 1 ns, with half the
time points. A whole-macro frame at 45 ps was not finished, so the macro rests on the review's 3 us slice
(0.5% on FILT).

The demodulator alone costs about 1 ms a time point against about 1.4 ms for the macro, because the
carrier sets the number of points. CPU minutes also depend strongly on how loaded the machine is: one
1 us demodulator run took 18 CPU seconds with five jobs on the eight cores and 87 with fourteen.

| Bench | Runs | Minutes a run | Where measured |
|---|---|---|---|
| rf_decode | 7 | 25 to 29 CPU at 65 ps | previous sign-off run |
| demod_mc, demodulator alone | 8 samples | 10 CPU at 65 ps, idle machine | signoff sim, tt |
| demod_frame, schematic | 6 | 6 to 7 wall | signoff sim, slow and tt |
| demod_frame, extracted, KLU | 6 | about 22 wall | layout runs |
| demod_cw | 1 | 6 to 7 wall | signoff sim, slow |
| device_voltages | 3 | 3 to 4 CPU | signoff sim, each corner |
| wake_pulse, fieldon | 1 each | 16 and 11 CPU at 65 ps | previous sign-off run |
| startup | 3 | 0.5 CPU | signoff sim |
| comparator, ldo_dc, ldo_loop, pdown, quiescent, skew | 1 to 30 | under 0.4 CPU | signoff sim |

`.ci/run` prints the CPU minutes of both sign-off runs and the wall minutes of every run of every bench
(scripts/cpu_minutes.py). The last clean clone whose time was recorded took 375 CPU minutes, on the
previous circuits. The extracted demodulator's configuration adds about 150 CPU minutes, so this
commit's run is expected over the 250 CPU minutes that the project aims at.

## Running it

The sign-off command `signoff` is a tool the project needs. It is installed on the project's machines
and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
Everything not met yet is listed in `signoff/pending`.

On a fresh machine with the kit at `$PDK_ROOT/ihp-sg13g2`, ngspice 45 and `signoff`:

```
make rf_decode      # the main bench, rf_decode at typical (three input levels, about 27 CPU minutes each)
make test           # the tests of the measurement code (pytest)
make layout         # the demodulator's GDS, from layout/demod.tcl
```

`bash .ci/run` installs what it uses, runs the tests, runs `signoff run` on each configuration in
`signoff/` and prints `signoff/pending`. Any bench at one corner runs with
`make bench BENCH=startup CORNER=slow`.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | the six blocks and the top level |
| benches/ | ngspice decks, one a bench, and bench parts (source, match, loads) |
| haawakefront/ | frame definition and the measurement that decodes DOUT |
| scripts/ | frame generator, skew bench, plot |
| tests/ | pytest tests, generated stimulus in tests/cases, planted faults in tests/faults |
| signoff/ | configuration, the locked limits' copy, pending list |
| doc/ | design review table, design failures, plots |
