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

Every figure below comes from one `signoff run` of the sign-off configuration on this commit's circuits,
simulated from the SPICE schematics with estimated wire loads (no layout is drawn yet). The nine locked
frame rows are judged through stand-in rows of the same figure and limit, for the reason given in
`signoff/pending`. Rows that are not met are listed there too.

| Row | Limit | Worst result | Where | Status |
|---|---|---|---|---|
| function_typical: bit errors, -6 dBm, 80% | 0 | 0 | tt | met |
| decode_low: bit errors, -6 dBm, 80% | 0 | 0 | tt, slow, fast | met |
| decode_high: bit errors, +10 dBm, 100% | 0 | 5 | slow (0 at tt and fast) | not met |
| pulse_low: low-pulse width error | 0.3 us | 0.193 us | slow | met |
| pulse_high: low-pulse width error | 0.3 us | 12.5 us (delimiter missed) | slow (0.105 us at tt) | not met |
| ldo_low: VLDO deviation, ripple included | 5% | 1.42% | fast | met |
| ldo_high: VLDO deviation, ripple included | 5% | 39.3% | slow (1.41% at tt) | not met |
| rail_high: VRECT at +10 dBm | 3.0 V | 2.900 V | slow | met |
| wake_low: PD release to LDO within 2% and DOUT valid | 20 us | 9.00 us | slow | met |
| wake_high: the same at +10 dBm | 20 us | not reached in the 73 us run | slow (17.2 us at tt, 9.19 us at fast) | not met |
| powerdown_current at 1.8 V, 0 and 70 C | 300 nA | 87.9 nA | fast, 70 C | met |
| quiescent_current at 2.0 V | 6 uA | 2.11 uA | tt | met |
| ldo_stability: phase margin | 45 deg | 54.7 deg | slow | met |
| reference_startup | 10 us | 6.34 us | fast | met |
| ldo_mismatch, 30 samples | 5% | 1.27% | tt | met |
| decode_mismatch, 8 samples | 0 | 0 | tt | met |
| pulse_mismatch, 8 samples | 0.3 us | 0.150 us | tt | met |
| model_decode, model_pulse, model_agreement | | | | model not built |
| comparator_offset, 3 sigma of 30 samples | reported | -4.16 to +6.27 mV | tt | reported |
| comparator_hysteresis, 3 sigma of 30 samples | reported | 27.0 to 32.0 mV | tt | reported |
| por_fieldon (stretch) | 25 us | 19.1 us | tt | met |
| decode_sensitivity at -9 dBm (stretch) | 0 | 0 | tt | met |
| ldo_skew (own): VLDO with lv against hv, n against p skewed | 5% | 20.9% | lv slow, hv fast | not met |
| wake_pulse_decode (own): RST_N rises inside a notch | 0 | 0 | tt | met |
| wake_pulse_width (own) | 0.3 us | 0.225 us | tt | met |

The planted fault (the reference's start-up branch left unconnected) is caught by reference_startup.
ngspice reached the operating points of pdown, quiescent, demod_mc and wake_pulse only through its
transient fallback. Their currents and frames are taken from transients long after that start.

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
| multiplier | ip/multiplier.spice | 4 | Dickson on diode-connected hv PMOS, each n-well on its own cathode |
| clamp | ip/clamp.spice | 3 | hv PMOS sense stack into rhigh, wide hv NMOS shunt, gate coupled to the rail |
| reference | ip/reference.spice | 21 | weak-inversion beta multiplier, VREF = Vsg(hv) - Vsg(lv), capacitive start-up kick |
| ldo | ip/ldo.spice | 17 | PMOS-input PI error amplifier, mirror gate drive, hv PMOS pass device, rhigh divider |
| por | ip/por.spice | 22 | VLDO detector with hysteresis, current-into-capacitor delay, Schmitt trigger, PD pull-downs |
| demod | ip/demod.spice | 23 | doubler, divider and filter, 100 us averaging node, peak-hold precharge, steered-hysteresis OTA |
| haawakefront | ip/haawakefront.spice | | top level with C_STORE |

The bench's pi match has a series 76.4 nH inductor with a Q of 30 and a 0.29 pF load-side capacitor,
tuned once at typical and -6 dBm for the most multiplier current. Its source-side capacitor tuned to zero.

## Simulation cost

One rf_decode frame is 75 us of 960 MHz carrier through 90 MOS of the macro, 4 of the loads and 16 resistors, about 1.15 million time
points. Trapezoidal integration with reltol 1e-3, trtol 10 and a 65 ps step limit keeps a carrier cycle
near 20 points. A 2 us slice at +10 dBm, timed by hand with the same settings, took 73 s at slow and 71 s at fast. The whole frame
took 25 to 29 CPU minutes at each corner in the sign-off run.

CPU time of each bench at typical in that run, on one core a run:

| Bench | Runs at tt | CPU minutes a run |
|---|---|---|
| rf_decode | 3 (-6, -9 and +10 dBm) | 25 to 29 |
| demod_mc | 8 samples | 13 to 14 |
| wake_pulse | 1 | 16 |
| fieldon | 1 | 11 |
| comparator | 30 samples | 0.2 |
| ldo_dc, ldo_loop, startup, pdown, quiescent, skew | 1 to 30 | under 0.2 |

The whole `bash .ci/run` on a clean clone took 62 minutes of wall time on eight cores (375 CPU minutes).

## Running it

The sign-off command `signoff` is a tool the project needs. It is installed on the project's machines
and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
Everything not met yet is listed in `signoff/pending`.

On a fresh machine with the kit at `$PDK_ROOT/ihp-sg13g2`, ngspice 45 and `signoff`:

```
make rf_decode      # the main bench, rf_decode at typical (three input levels, about 27 CPU minutes each)
make test           # the tests of the measurement code (pytest)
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
