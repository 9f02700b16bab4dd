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

RESULTS_TABLE

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| RF | input | up to 2.2 V peak | carrier from the match |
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

The pi match came out as a series 76.4 nH inductor (Q of 30): both shunt capacitors tuned to zero
at typical and -6 dBm, because the multiplier's input and the demodulator's coupling capacitor already
give the load-side capacitance.

## Running it

The sign-off command `signoff` is a tool the project needs. It is installed on the project's machines
and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
Everything not met yet is listed in `signoff/pending`.

On a fresh machine with the kit at `$PDK_ROOT/ihp-sg13g2`, ngspice 45 and `signoff`:

```
make rf_decode      # the main bench, rf_decode at typical (three input levels, about 45 CPU minutes each)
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
