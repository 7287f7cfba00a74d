# Design notes

Each entry is a failure met while the circuit was built, with its cause and the fix taken, or a record that a sign-off row needs. Figures name the bench, corner and netlist that produced them. The sections up to the output mirror and comparator were written on schematic netlists with estimated wire loads, before the array was drawn. From the section on the drawn array on, `kolstep_array` is the Magic extraction of its layout wherever a bench includes the core.

## Timing of the trim run

One trim run (whole macro, SAR co-simulated in Icarus, 19.5 us of transient) was timed at tt before the other chain benches were written. It took 27 s of CPU on one thread, including the kit's cell netlists and the post, against the 120 s budget. The search ended at code 15 with 401.4 uA, from 397.0 uA untrimmed (`signoff sim signoff/kolstep.toml trim --corner tt --samples 0 --at ref_scale=1`).

## Operating points at the slow corner

| Target | Figure | Value at ss_cold |
|---|---|---|
| `make trim-headroom` | lowest VDS - VDSAT over the trim and bias devices, code 31, reference 15% low | 73.3 mV (60.4 mV after the trim cascode bias was widened to W 20, see the crossing corners) |
| `make cascode-op` | NMOS cascode gate | 1.886 V |
| `make cascode-op` | `op` over codes 1 to 127 | 0.653 to 0.816 V |
| `make cascode-op` | lowest cascode VDS - VDSAT | 221 mV |
| `make comparator-op` | tail VSD, VDSAT, current | 0.519 V, 0.186 V, 10.9 uA |

The cascode gate sits higher than the 1.5 V of the plan because `op` was placed at 0.65 V to keep the ladder's leg switches on at ss_cold. It stays inside the 1.5 to 2.8 V range of the bias source at every corner, with the least room at ff_hot (1.52 V).

## Bias generator and trim DAC

- Thin-oxide mirror devices in the bias block let the cascode-source nodes rise to 5.5 to 7.9 V while iref ramped with vddio, because the channel charge of the rising gates was dumped onto nearly floating nodes. The mirror moved to nfet_g5v0d10v5, with clamp devices from each cascode source to its gate that are off in operation.
- The first cascode-gate diode (W 1, L 4) left 0.22 V across the reference mirror against a VDSAT of 0.18 V. L 8 raised the gate to 1.36 V and the VDS to 0.35 V.
- The trim cascode bias was first too large (0.51 V across the units) and then too small (the reference cascode at 54 mV of margin at ff_hot, where an lvt unit needs only 0.32 V of VSG). A diode of W 16 gave the units 0.19 to 0.27 V. It was widened to W 20 at the crossing corners (below).
- A 1 MOhm source impedance on the iref source took 0.7 to 1 uA at the pin, varying with the corner. The benches use 100 MOhm or more.
- I_R settles 12 to 13 us after vdd is up with vddio already there, because the 5 uA reference slews about 280 pF of trim mirror gate. Benches that power up just before a search must allow for it. The trim bench starts from the DC operating point.

## W-2W ladder, cascodes and drivers

- The kit's nfet_01v8 model does not divide the current exactly along a W-2W ladder. Two units in series carry 3 to 8% less than one unit of twice the length, so every series element is weaker than the W-2W equivalence assumes, and the loss grows down the ladder as the nodes rise and the units move towards weak inversion. Tying each body to its own source swings the error the other way, so it comes from the model's body effect, and the legs' DIBL adds a few percent. With the leg drains held fixed at tt, the first cut (unit W 4.2, L 10) put bits 5 to 0 at 0.995 to 0.834 of their weights, an endpoint INL of 1.51 LSB at tt and a full scale 1.2 to 2.2% low (`array_dc`). The attempts below were run on `array_dc` (INL in LSB, for I_R of 8.65, 10.17 and 12.1 uA at tt, otherwise 10.17 uA).

| Attempt | Change | INL tt | fs ratio tt | ss_cold | ff_hot | Outcome |
|---|---|---|---|---|---|---|
| 1 | More overdrive, unit W 2.7, L 10 | 1.02, 0.85, 0.71 | 0.989 to 0.992 | INL 0.59 | INL 2.10, legs in triode | unit kept |
| 2 | Leg drains raised by about 0.25 V (level diode W 4.5, L 4) | 1.07, 0.91, 0.78 | 0.989 to 0.993 | INL 0.59 | INL 1.34 | kept, every leg saturated |
| 3 | Whole units stacked across series elements 2 to 6 | 0.39, 0.32, 0.34 | 0.994 to 0.999 | DNL -0.98 at 12.1 uA | INL 0.61 | dropped, over-corrects at ss_cold |
| 4 | Lighter stacks of units and half units (4 units and 15 half units added), sized so that no lower bit is heavy at ss_cold | 0.52, 0.37, 0.23 | 0.992 to 0.996 | INL 0.08 to 0.19 | INL 0.58 to 1.00 | kept |

  Series element 1 is left uncompensated, since it would need about 28 more units, so bit 5 stays about 0.5% light. The full scale stays 0.4 to 1.4% below 127/64 I_R at tt and ff_hot, because raising the light bits further pushes the DNL at ss_cold towards -0.9 LSB. The half units carry less than half a unit's current (narrow-width effect), so the stacks were set from `array_dc` sweeps rather than from a fit.
- With the ladder overdrive raised, `op` and `om` at 0.52 V sat at the level of the last ladder node, and the legs left saturation at ff_hot (margin -102 mV, INL 2.1). A level diode of W 4.5, L 4 raised them by about 0.25 V, and the new `leg_headroom` row holds it.
- `ir` now sits at 1.06 to 1.23 V over corners and trim codes, above the 1.0 V first planned. At ff_hot with the reference 15% high and trim code 31 with the half leg (13.94 uA), `ir` reaches 1.2905 V on the extracted array. The trim DAC held at that voltage keeps 63.4 mV of VDS - VDSAT (`trim_dac_compliance`, ff_hot, row `trim_dac_compliance_ff_hot`).
- An input diode whose drain sat at its gate (about 0.95 V) left the leg switches off at ss_cold once the legs were matched to it. The legs now sit near 0.6 V, and the diode has a replica switch and its own thick cascode.
- A unit of 28 um2 (W 3.5, L 8) gave a pair sigma of 0.47%. The final unit, W 2.7, L 10, gives 0.39% for the pair at 10.17 uA (`unit_pair`, 20 samples at tt), 0.27% per unit.
- A 10 MOhm resistor from vddio across the `ir` source in `array_dc` added 0.23 uA. It is now 100 MOhm to ground, and `fs_ratio` uses the sensed pin current.
- The first driver skew figure measured the designed make-before-break overlap. It is now the mismatch between the true and complement paths, and the overlap is printed on its own.

## Output mirror and comparator

- A mirror of W 24, L 4 units (3.5 pF of gate) settled in time without help, but its ratio sigma was 0.61% over 100 samples. Larger units (W 26, L 5, 4.9 pF) gave 0.43% over 60 copies, and a keep-alive of about 0.8 uA in the diode won the speed back. Twenty matched sinks take the mirrored keep-alive out ahead of the output cascodes, so it does not reach `iout`.
- Areas near W 25, L 4.8 gave 0.52% where 0.47% was expected. The spread does not follow the area smoothly, probably because of the model's size bins.
- In the first down-shifter of the comparator, node `x` fell to -0.19 V at ss_cold and rose above vdd at ff_hot, coupled from the second stage through the gate-drain overlap. A smaller shifter device and a keeper fixed it.
- Trapezoidal integration rang on the logic edges at a 2 ns step and put `cmp` 36 mV above vdd. The comparator bench uses `method=gear`.

## Chain benches

- The trim SAR in d_cosim left every output at 0 when the module had separate ports. Icarus co-simulation needs one input vector and one output vector, so `rtl/kolstep_trim_sar_cosim.sv` wraps the SAR in a module with exactly those.
- `wrdata` on vectors of the constants plot wrote one row. The DC tables are written with `print` instead.
- In the linearity sweep every code step of the whole core needs dynamic gmin stepping, about 1.5 s a code at tt. Replacing the output mirror by a source removed it, and so did removing the mirror's keep-alive sinks, whose cancellation collapses the node ahead of the output cascodes when the sinks take more than the copy. Sweeping the codes in Gray order, so that one switch pair moves at each step, did not remove it. The sweep is kept, and its time is counted in CI.
- The step from code 127 to 0 settles to 1 LSB in 889 ns at tt (`settling`), against the 500 ns of the project row. The mirror gate is pulled up only by the keep-alive and the decaying diode current once the input falls to zero.
- The compliance bench first printed a negative change, because it took the output current with the wrong sign from its voltage source. The current is now read as it flows into the source.
- With the output stage drawn, the step from 127 to 0 at ff_hot was still 0.50 LSB from its final current at the end of its 1.5 us window, so the post stopped with no figure for any of the bench's rows (CI on commit a785cc2). The window after that step is now 2.5 us, and the later steps and the end of the run move by 1 us.
- The settling test cases sampled the code bits exactly on their 50% points, so a crossing at the new edge times was missed by rounding. Their fine samples now lie a quarter step off the edges.

## Attempts on the step from full scale to idle

The step from code 127 to 0 misses the 500 ns of the project row. Its tail is the discharge of the 4.9 pF mirror gate, which rises about 0.47 V once the input current stops and is charged only by the decaying diode current. The first 400 to 500 ns are the strong-inversion part of that discharge, which the keep-alive does not touch. The attempts below were run on the mirror alone with a 20.2 uA to 0 input step into 2.2 kOhm and 2 pF at ff_hot, without mismatch, and none was taken into the design.

| Attempt | 127 to 0 | 0 to 127 | 24 to 12 | Why it was dropped |
|---|---|---|---|---|
| First cut | 1017 ns | 473 ns | 429 ns | |
| Keep-alive doubled | 889 ns | 467 ns | 397 ns | output at code 0 spreads twice as far under mismatch |
| Keep-alive tripled | 807 ns | 463 ns | 371 ns | code-0 sigma about 0.8 uA, 0.1 mW more |
| Units W 20.8, L 4 (gate about 3.1 pF) | 729 ns | 315 ns | 289 ns | gain sigma about 0.51% by Pelgrom scaling, over the 0.5% budget |
| Smaller units with the keep-alive doubled | 623 ns | 313 ns | 267 ns | both costs, and still over 500 ns |

An earlier version of this note said that the gate had no headroom left for a buffer, because `iin` sits at 1.402 V at ss_cold full scale in the mirror's own bench and the array's cascode was taken to need 1.4 V. That was wrong. In the whole core at ss_cold with the reference 15% high and trim code 16, which gives 473.5 uA into 2.2 kOhm, `iop` sits at 1.366 V and the `op` cascode still has 426 mV of VDS - VDSAT (`make mirror-room`, schematic, DC operating point). So about 0.4 V is free at the mirror input for a gate buffer, and that room is weighed when the RESET edges are taken up. Reaching 500 ns needs either a smaller gate with a gain-sigma budget traded elsewhere in the chain, or such a buffer. The keep-alive also leaves 0 to 0.65 uA at code 0 under mismatch (5 samples at ss_cold and ff_hot), because the twenty NMOS sinks can't track the weak-inversion ratio error of the PMOS copy.

The buffer was built: the section Gate drive of the output mirror replaces the keep-alive with a native follower on the input unit's own gate and a resistor to the output gates, and with the stage drawn `settle_127_0` reads 216.8, 217.5 and 225.3 ns at tt, ss_cold and ff_hot (`signoff run signoff/kolstep.toml`, array and output stage extracted).

## Integration of the chain's transient benches

With the trapezoidal rule at a 0.5 ns step the output at ff_hot alternated sample by sample by 1.5 uA peak to peak near 400 uA, and each write level was judged from one sample. `write`, `settling` and `power` now integrate with gear at order 2. `trim` showed no such alternation at its 5 ns step (mean step 0.01 uA near 400 uA at ff_hot) and gave the same search result with gear in 40 s against 28 s, so it keeps the trapezoidal rule. The write levels at ff_hot on the schematic array, in LSB from the DC current of each code (`signoff sim signoff/kolstep.toml write --corner ff_hot --samples 0`):

| Level | 127 | 96 | 84 | 72 | 60 | 48 | 36 | 24 | 12 |
|---|---|---|---|---|---|---|---|---|---|
| Trapezoidal | -0.359 | -0.440 | 0.039 | 0.044 | 0.082 | 0.082 | 0.149 | 0.264 | 0.600 |
| Gear | -0.500 | -0.449 | 0.035 | 0.052 | 0.072 | 0.094 | 0.150 | 0.266 | 0.601 |

The RESET level is still rising at the end of its step, so the trapezoidal figure was a sample on the high side of the ringing (the mean of its last 10 ns was 398.82 uA against 398.94 uA with gear). The sample-to-sample step over the last 100 ns of the RESET pulse fell from 1.51 to 0.019 uA. At tt the settling figures moved by under 6 ns, and a write run at ff_hot took 41.6 s instead of 63.0 s.

## Drawn array

`layout/kolstep_array.py` draws `kolstep_array` from one placement table with devices from Magic's `sky130::*_draw` procedures, each one finger as in the schematic, and wires them with straight metal (met1 gate straps and joints, met2 stubs, met3 tracks over each row, met4 trunks and pins). Each device reference carries its schematic instance path as GDS property 1. A column is one unit pitch (11.43 um) from the input diode.

| Leg | Weight (LSB) | Column | Row |
|---|---|---|---|
| xdiode | | 0 | 0 |
| xleg6 | 64 | +1 | 0 |
| xleg5 | 32 | -1 | 0 |
| xleg4 | 16 | -2 | 0 |
| xleg3 | 8 | 0 | +1 |
| xleg2 | 4 | +1 | -1 |
| xleg1 | 2 | -1 | -1 |
| xleg0 | 1 | -2 | -1 |
| xlegt | 1 | 0 | -1 |

The series pairs are mirrored through the diode, the whole stack units fill the free slots of the unit rows, the half units sit in two stack rows in series order, each switch pair sits in the switch row beside its leg, every row ends in a dummy on both sides (10 dummies), and the four thick-oxide devices sit side by side on the centre line below the ladder.

| Failure | Cause | Fix |
|---|---|---|
| LVS: every body untied from vss | the three vss straps were joined only through the tap mesh, reached through one dummy | met3 vss rails along both edges |
| DRC licon.2 | guard rings of abutting cells overlap with different contact pitches | rings drawn without contacts on their top edge |
| DRC m1.4, m1.3 | dummy ties to the ring too short, then too wide and too close | tie sized between the two |
| DRC m1.6 | the generator's gate pads of the W 2, L 0.15 switch are 0.29 by 0.23 um | larger pads at both gate ends |
| DRC hvntm.2, psdm.1 | overlapping rings of the thick-oxide devices | devices abut at their cell edges, psdm filled across each joint |
| `array_dc` unknown subcircuit in the array's configuration | the drivers are no cell there | the drivers' netlist is included through `[spice]` |

| Figure | Value | Run |
|---|---|---|
| Drawn area | 126.15 by 50.60 um, 6383 um2 | `signoff run signoff/kolstep_array.toml` |
| Wiring capacitance | 476 fF in all, 237 fF on `ir`, 30 fF on each of `op` and `om` | same |
| DNL of the array | -0.057 (tt), -0.098 (ss_cold), -0.106 (ff_hot) LSB | same, extracted; the schematic gives -0.057 at tt |
| Ladder gate capacitance | 3.389 pF extracted, 3.206 pF schematic without wire loads | `array_dc` at tt |

The thick-oxide row leaves two empty corners of about 50 by 21 um, so the bounding box is about twice the ladder rows' own 126.15 by 26.21 um. The ladder holds 25 units, 15 half units and 17 switches, 882.6 um2 of gate, so the fill factor is 0.138 over the bounding box and 0.267 over the ladder rows. The switch factor from the drawing is alpha = 27 / 0.3 = 90. Equation (2) of "W-2W Current Steering DAC for Programming Phase Change Memory" (section II) gives r = 44.1 at N = 7 with 3N - 1 = 20 units, or 28.1 when the 11.5 unit areas of the compensation stacks are added to that count. The equation counts N(2^N - 1) units for the conventional array. Against a plain binary array of 127 units and 14 switches, the drawn ladder (32.5 unit areas with the diode and the stacks) is 3.89 times smaller, or 6.30 times without the stacks.

## Drawn output stage

`layout/kolstep_output.py` draws `kolstep_output` (the mirror and the clamp) from one placement table with the kit's generators, in bands from the bottom: the clamp row with the MIM capacitors beside it, the cascode row, the three unit rows of the common centroid (9 cells each with a dummy at both ends) with the clamp's driver, shifter, inverter and filter resistor beside them, and the gate drive of the mirror on top. The wire loads of the two schematics were removed, since LVS refuses ideal elements and the extraction now supplies the wiring.

| Failure | Cause | Fix |
|---|---|---|
| LVS: wells of the units and cascodes floating | the dummies' ties had no via1, so the shared rings never reached vddio | a via1 on each dummy's tie |
| DRC hvntm.2 | thick-oxide NMOS sharing a ring keep only 0.68 um between their tip implants, since Magic grows hvntm back with a 0.185 um block around p taps | each clamp instance has its own ring, abutted at the cell edge with psdm across the joint |
| DRC m2.4, m2.5 | via pads drawn at unsnapped centres beside snapped met2 stubs, and the 0.005 um offset broke the via1 enclosure | every pin snapped before its via is drawn |
| DRC m3.3cd | met3 wider than 3 um (the clamp buses) needs 0.4 um of space, and the gate anchor pad lay 0.325 um away | bus edge pulled back |
| DRC via1, m2 enclosure after the half-length stripes | via1 cuts placed off the grid | cut positions snapped |
| the clamp fault's drawing | the wide straps covered the gate anchor of a small clamp | straps sized within the buses, gate anchors outside the outer rings |

The benches reach the stage only at its pins and at `wr_en_f` and `wr_en_b`, which are ports of the clamp's subcircuit for that reason. The clamp bench's leakage and capacitance moved from the clamp alone to the stage with no input current. At tt, from the schematics without wire loads, the stage's pin capacitance is 0.348 pF and the mirror's own 0.146 pF, so the clamp's share reads 0.198 pF, against 0.228 pF for the clamp alone with its old wire load. The leakage now includes the mirror's own output conductance at zero input (4.2 nA at tt against 0.14 nA for the clamp alone).

With the first drawing the fast write mode lost margin (`signoff sim signoff/kolstep.toml reset_pulse`, extracted array and output stage): the rise went from 13.1 to 13.3 ns on the schematics to 14.1 to 14.5 ns, the plateau error 40 ns into a pulse from 0.34 to 0.97 LSB at ff_hot, and the turn-on and turn-off delays grew by about 1 and 1.5 to 2 ns. The stage's pin capacitance at tt was 0.598 pF. Five changes to the drawing were tried, and four are kept:

1. The 3 um `iout` strap stops at its bus and a narrow riser clear of the vss bus carries the current up to the cascodes, and in the cascode band `iout` takes the track nearest the pins with vddio between it and `dout` and `imir`. `iout` wiring 189 to 178 fF, rise 14.51 ns at ss_cold, plateau 0.91 LSB at ff_hot.
2. The met2 of each clamp stripe covers only the half under its own bus, so that `iout` and vss met2 never run side by side (`iout` to vss 68 to 45 fF). The far half carries its current on met1, which the series-resistance count now includes (2.755 to 2.957 Ohm). Rise 14.40 ns, plateau 0.89 LSB.
3. Every other cascode is turned, so that no `iout` strip faces a `dout` strip (`iout` to `dout` 35 to 23 fF). Rise 14.40 ns, plateau 0.86 LSB.
4. A supply track between `dout` and `iin` in the unit and sink bands was dropped, because that coupling lies inside the unit devices (63.6 to 62.7 fF).
5. The clamp's gate drivers moved next to the gate capacitor (gate net 101 to 95 fF, drive net 23 to 17 fF). Rise 14.41 ns at ss_cold, plateau 0.86 LSB at ff_hot, pin capacitance 0.550 pF at tt, series resistance 2.963 Ohm. This is the drawing as it stands.

A Magic extraction of each kit device alone shows that most of what is left lies inside the devices: 16.3 of the 19.9 fF from `iout` to `imir` is the 20 cascodes' own drain-to-gate coupling (0.81 fF each), 17 of the 22.7 fF to `dout` and about 26 of the 45.5 fF to vss are inside the cascodes and the clamp. The extraction also gives the kick dummy, whose source and drain are both `iout`, the whole net's n diffusion on one terminal (52.78 um2 and 373.86 um), so `iout` carries 185 um2 of junction against the drawn 140 um2. A hand run with that terminal set to its finger's share (7.25 um2, 51.45 um) gave 0.344 pF for the clamp's share at tt and a plateau of 0.65 LSB at ss_cold and 0.81 LSB at ff_hot. On that drawing the row `clamp_capacitance` was missed.

Hand runs of the `reset_pulse` deck at tt on the first extraction, each with some of its coupling capacitors taken out, show where the pulse loses its shape:

| Change to the extracted netlist | Rise (ns) | Plateau (LSB) |
|---|---|---|
| none | 14.23 | -0.88 |
| `imir` to `iout` (20 fF) removed | 13.72 | -0.66 |
| every wiring capacitor on `iin` removed | 14.14 | -0.71 |
| every wiring capacitor on `imir` and `iin` removed | 13.81 | -0.42 |
| 2 pF added from `imir` to vddio | 12.77 | -0.83 |

The bit line's swing kicks the output cascodes' gate bias, which slows the rise, and through `dout` it kicks the 4.9 pF mirror gate, whose recovery over about 60 ns sets the plateau. A bypass capacitor on `imir` would take back most of the rise, but the plateau needs less coupling into `iin`. The cascode bias below takes the kick down without a capacitor, and the gate drive of the mirror took the coupling into `iin` out of the gate line.

Those figures are of the first drawing, with the keep-alive mirror and the 10 uA cascode bias. The two sections below rebuilt the cascode bias and redrew the stage, and the rows now judge that drawing.

### Output swing at the compliance edge

When `wr_en` rises at code 127 into 4.5 kOhm, `iout` swings about 1.8 V. The output cascodes' overlap charges `imir`, and `dout` follows it. With the 10 uA bias and `xmb` at W 7, `imir` rose 142 mV and `dout` 113 mV, which left the output units at 0.39 V source-drain against a VDSAT of 0.42 V, and `imir` and `dout` recovered with a time constant of about 40 ns, the diode's 38 kOhm against about 1 pF. `imir` is now fed 40 uA into `xmb` at W 20, L 8. The units sit at 0.64 V source-drain at tt before the pulse, the kick is 69 mV and it has gone by the end of the pulse. The falling edge's kick fell from -274 to -218 mV, and it also recovers within 50 ns.

The project row `pulse_compliance_edge` judges the cell current 40 ns after `wr_en` rises against an ideal source of the run's own DC current into 4.5 kOhm and 2.3 pF, aligned at the 50% points. With the mirror's output replaced by an ideal 401.57 uA source on the schematic core at tt the row reads -0.26 LSB, with an effective time constant of 10.97 ns (2.44 pF): that is the capacitance on `iout` beyond the row's 2.3 pF, before any error of the mirror.

Attempts, run by hand on signoff's generated `reset_pulse` deck at `cell_ohm` 4500 on the schematics, at tt unless noted:

| Attempt | Error at 40 ns (LSB) |
|---|---|
| As it was | -2.57 (ss_cold -2.74, ff_hot -2.61) |
| 2 pF from `imir` to `vddio` | -1.21 |
| `xmb` W 5 (its level 0.18 V lower) | -1.26 |
| `xmb` W 4 | -1.08 |
| `xmb` W 5 with 1 pF | -0.99 |
| `xmb` W 5 with 2 pF | -0.81 (ss_cold -0.93, ff_hot -0.80) |
| `xmb` W 5 with 4 pF | -0.66 |
| `xmb` W 5 with 1 uF (`imir` held, a check only) | -0.45 |
| 20 uA, `xmb` W 10 | -0.60 (ss_cold -0.62, ff_hot -0.69) |
| 40 uA, `xmb` W 28 (level unchanged) | -0.55 (ss_cold -0.62, ff_hot -0.57) |
| 40 uA, `xmb` W 20, kept | -0.41 (ss_cold -0.48, ff_hot -0.45) |
| 40 uA, `xmb` W 20 with 1 pF | -0.61 |

A capacitor cuts the kick but slows its recovery, and at 40 uA even 1 pF made the figure worse, so none is used, and the drawing keeps the wiring of `imir` small. `xmb` at W 20 sets the level: at ff_hot the headroom row reads 1.02 V against 1.1 V, and the units keep 176 mV of VDS - VDSAT at ss_cold. At ss, 105 C and 3.0 V the output cascode has the least margin (178 mV). The 40 uA comes from four `imir` copies of W 32, L 5 at the reference units' gate voltage in the bias generator, 39.1 to 41.1 uA over the corners (`bias_op`), and `xmcimir` is widened to W 64 so that `nimir` sits at `nref`. On the schematics (`signoff sim --schematic`) the row went from -2.573, -2.744 and -2.608 LSB to -0.430, -0.498 and -0.457 LSB at tt, ss_cold and ff_hot, and a hand run at ss, 105 C, 1.62 V and 3.0 V from -2.860 to -0.724 LSB. In the same runs the 2.2 kOhm rise was 12.37, 12.01 and 12.49 ns, the plateau 0.005 to 0.027 LSB, the compliance error at ss_cold 0.060% (0.169% before), the mirror gain 20.000 to 20.008, its output resistance 9.32 to 11.76 MOhm, and the power at tt 1.794 mW.

| Failure | Cause | Fix |
|---|---|---|
| the short run started from the wrong operating point ("vwr: dc value used for op") | ngspice takes a source's DC value, not its waveform's start, for the transient operating point | the short run sets the DC values to the waveforms' start values |
| `--at cell_ohm=4500` failed in the post | it also ran the RESET cell at 4.5 kOhm, where the post fails on 1 MOhm; no row asks for that combination | `--at reset_cell=0` leaves it out |
| `xmb` carried 11.4 uA in the mirror benches | their ideal 10 uA sink had 1 MOhm beside it | the sinks are 40 uA |

### Redrawn for the pin capacitance

On the first drawing the clamp's share at tt was 0.400 pF (the stage 0.550 pF less the mirror's schematic 0.150 pF). Of the 141 fF of `iout` wiring, 45.6 fF went to vss, 34.5 to vddio, 22.7 to `dout`, 19.9 to `imir` and 12.6 to the clamp's gate. With signoff's netlist edited by hand, removing the kick dummy took off 0.147 pF, of which 0.063 pF was its shared terminal, removing all wiring on `iout` took off 0.138 pF, and with both removed the clamp devices alone gave 0.115 pF.

A Magic extraction of one W 15 cascode from the generator gave 3.25 fF on its drain (1.33 fF to the well, 0.85 to the source, 0.81 to the gate), so the 20 separate cascodes held about 65 fF. Drawn as the 20 fingers of one device, with each drain stripe shared by two fingers, their drains hold 38.9 fF, or 8.2 fF with the drain contacts and metal over the middle fifth of each stripe (14.6 fF at one half, 11.4 fF at 35%). A source contacted over a fifth of its length would lift `dout` by about 16 mV at full scale against the output units' 85.9 mV of VDS - VDSAT at ss_cold, so the sources keep full contact columns, which costs 0.9 fF. The clamp now sits directly below the cascodes, `iout` runs from the cascodes' drains on a met3 collector and a met4 riser through the clamp's shared drain stripes to the pin, and the cascodes' drain area and perimeter in the schematic are set to the shared stripes.

The kick dummy was replaced by a MIM capacitor from `gate_b` to `iout`, which cancels the clamp's release charge without a device whose source and drain are both `iout`. On a hand deck of the whole core at tt (schematic stage, code 12 preset, one 50 ns pulse) the code-12 turn-on delay was 5.82 ns with the dummy and 9.24 ns with no compensation; with the capacitor it was 6.71 ns at 5 by 5 um, 4.65 ns at 6 by 6 and 2.53 ns at 7 by 7, the last overshooting. The capacitor does not track the clamp's channel charge over process as the dummy did, so the fitted release charge runs from -94 fC at ss_cold to +60 fC at ff_hot, and its size is set by `model_pulse_edges`.

| Attempt | Change | Stage / mirror / row at tt (pF) | `iout` wiring | Other figures |
|---|---|---|---|---|
| 1 | Clamp below the cascodes, 20-finger cascodes with drain contacts over 20%, MIM 5 by 5 (53 fF), drivers beside the cascodes | 0.348 / 0.108 / 0.240 (0.249 at ss_cold, 0.232 at ff_hot) | 73.2 fF | `reset_pulse` at tt: rise 12.98 ns, delay on 7.65 ns, delay off 4.00 ns, plateau 0.487 LSB |
| 2 | Gate drivers and the shifter's output stage beside the shifter, 1.5 um between the buses | row 0.2387 | | rise 12.96, 13.12, 12.88 ns and plateau 0.49, 0.43, 0.61 LSB at tt, ss_cold, ff_hot; `model_pulse_edges` 2.15 ns at tt, missed, release charge 91 fC |
| 3 | Clamp stripes' met1 narrowed to 0.26 um over the via1 half | row 0.2374 | | |
| 4 | MIM 5.5 by 5.5 (64 fF) | row 0.2488 | | `model_pulse_edges` 0.85, 0.90 and 2.003 ns (missed at ff_hot), release charge 19, -46 and 101 fC |
| 5 | Full source contacts, MIM 5.8 by 5.8 (71 fF), kept | 0.365 / 0.108 / 0.257 | 72.2 fF | |

With attempt 5 and the keep-alive mirror (`signoff run signoff/kolstep.toml`, extracted array and output stage) `clamp_capacitance` read 0.257, 0.268 and 0.247 pF at tt, ss_cold and ff_hot, and the stage's figures were 101.98 by 151.07 um (15406 um2, from 16777), 73 devices and 8 dummies, 1498 fF of wiring and the clamp path at 3.182 Ohm. Of the 72.2 fF on `iout`, 40.5 fF goes to vss, 12.9 to the clamp's gate, 7.3 to `imir`, 5.7 to `dout`, 3.7 to `gate_b` and 2.1 to vddio, and about 34 fF of it lies inside the clamp devices and 8 inside the cascodes. At tt the row's 0.250 pF is 0.115 pF of clamp devices, 0.071 pF of kick capacitor and 0.072 pF of wiring. The extraction's shared-terminal count is gone with the dummy: the only devices whose source and drain are one net are the units' dummies on `vddio`, a supply held by its source.

| Failure | Cause | Fix |
|---|---|---|
| DRC nwell.2a and nwell.8 | thick-oxide PMOS spaced 0.8 to 1.7 um | PMOS abutted, or 2 um or more apart; the logic starts 2.7 um from the units |
| DRC capm.2b_a and capm.11 | the gate anchor's met3 pad 1.0 um from the kick capacitor's plate | 3.4 um between the kick capacitor and `cg`, the anchor centred in the gap |
| DRC m4.3_a | via3 columns on the vss landing not covered by the 0.4 um trunk | met4 drawn over the whole cut column |
| DRC m4.5ab | a trunk 0.3 um from a capacitor plate wider than 3 um | 0.45 um kept from capacitor plates |
| `model_pulse_edges` 2.15 ns at tt, then 2.003 ns at ff_hot | kick capacitor too small, release charge 91 fC and then 101 fC | capacitor 5.8 by 5.8 um |

Tried and not kept: buses 2.85 um high (-1.9 fF, more series resistance), an `iout` strap 0.8 um wide (-1.6 fF, about 0.6 Ohm more), and the clamp without its top gate contacts (its stripes no longer centred, and the `iout` port lost in the extraction). On the schematic stage `make crossings` ran `clamp` and `reset_pulse` at the seven crossing corners with every pulse row met, the code-12 turn-on delay at 3.54 to 6.44 ns (worst at ff_hot_low) and the clamp's share at 0.168 to 0.194 pF.


### Drawn gate drive

The gate drive takes the top band that the keep-alive sinks held, above the units' top row, with its met3 tracks below the devices so that every stub runs a short way down to them. From the left the band holds the bias source `xmpb` under the `imir` trunk, the loop capacitor `xcc` under the `iin` trunk, the standing sink `xns` turned upright, the follower `xnf`, the resistor `xrg`, and the pull-down `xnb` with its diode `xnbd` right of the centre line. The input unit keeps its place, and its gate pad is cut out of its row's strap. `gin` leaves that pad straight up on met4 to the follower's track and crosses only the top unit row. The output units' straps join on the `gate` trunk right of the input unit's column, and `iin` runs down one trunk from its pin through the capacitor's top plate to the input cascode's drain. The cascode bias diode `xmb` (now W 20) is taller than the cascodes, so it is placed against the top of the cascode band and reaches 0.6 um below it. The units, the cascodes, the clamp and the `iout` path keep their places.

`iin` is on the top plate of `xcc` and `vddio` on its bottom plate. A Magic extraction of the kit's cell alone gives the met4 top plate 1.25 fF to the substrate against 4.9 fF for the met3 bottom plate, and 14.0 fF of fringe between the plates. `xnf` and `xnb` take `gin` on their inner stripes (two of W 10 and three of W 20). The follower's junction figures in the schematic are set to the drawing (ad 8.7, as 5.8, pd 61.74, ps 41.16), and those of the other new devices and of `xmb` already matched it. No DRC or LVS failure was met, the native device's implants included, with 1 um between the rings of the band.

| Failure | Cause | Fix |
|---|---|---|
| `make layout`: xmirror.xnkout1 is not in the schematic | the keep-alive left the schematic | its devices left the placement table |
| input unit fault: the way from `gin` is blocked | at the corner the input unit lies under the loop capacitor, which keeps other met4 out | the riser takes the first free place along its pad |

| Figure | Value |
|---|---|
| Drawn area | 101.98 by 168.17 um (17150 um2), against 101.98 by 151.07 um with the keep-alive |
| Devices | 76, and 6 dummies |
| Wiring capacitance | 1490 fF in all |
| `iin` | 40.2 fF, of which 14.0 fF is the capacitor's own fringe |
| `gin` | 38.5 fF, of which about 25 fF lies inside `xnb`, `xnf` and `xmin` |
| `gate` | 194.1 fF, of which about 129 fF lies inside the 20 units |
| `imir` | 67.1 fF, against 79.4 fF with the keep-alive's mirror on it |
| `iout` | 72.2 fF, unchanged |

The figures are from `signoff run signoff/kolstep_output.toml` and its extraction, which passed with the gain at 20.012 to 20.017 and the clamp path at 3.182 Ohm. The rows below are from `signoff sim signoff/kolstep.toml` at each corner with the array and the output stage extracted, run before the transient benches capped their step (section CPU time of the transient benches); the README gives the rows from the CI run of the capped benches.

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| `mirror_gain` | 20.015 | 20.012 | 20.017 |
| `settle_0_127` (ns) | 307.7 | 335.4 | 277.0 |
| `settle_127_0` (ns) | 216.8 | 217.5 | 225.3 |
| `settle_24_12` (ns) | 125.2 | 133.3 | 116.6 |
| `settling`, 63 to 64 (ns) | 12.9 | 6.8 | 25.3 |
| `clamp_capacitance` (pF) | 0.250 | 0.261 | 0.239 |
| `pulse_rise` (ns) | 11.92 | 11.80 | 12.46 |
| `pulse_plateau` (LSB) | 0.080 | 0.092 | 0.083 |
| `pulse_compliance_edge` (LSB) | -0.715 | -0.865 | -0.674 |
| `linearity_gmin` | 2 | 3 | 3 (2, 2 and 2 with the sweep's order of 1, below) |
| `zero_current` (uA) | 0.213 | 0.182 | 0.242 |

`mirror_loop` runs on the opened schematic. Run by hand with the extracted totals of `iin`, `gin`, `din`, `gate`, `imir` and `dout` added to ground, its deck gives 70.3 to 73.0 degrees at full scale (25 to 28 MHz) and 82.8 to 86.5 degrees at code 0, against 69.9 to 72.8 and 83.8 to 86.1 degrees without them.

At the compliance edge the drawing loses 0.43 to 0.49 LSB against the schematics, which give -0.253, -0.372 and -0.241 LSB at tt, ss_cold and ff_hot (`signoff sim` with `--schematic`). Hand runs of the edge deck at ss_cold with groups of the extracted capacitors taken out put most of it on the 72 fF of `iout` itself (-0.49 LSB without it) and 0.06 to 0.08 LSB each on `gate`, `imir` and the coupling from `iout` to `imir`. Without the wiring of `iin`, `gin` and `din` it reads -0.87 LSB, as with them, and without any wiring -0.37 LSB, as on the schematics.

The extra gmin steppings of the linearity sweep are the first one or two points of the hand-over away from code 0. Run by hand at ss_cold, the deck steps 3 times as well with the output stage from its schematic and the array extracted, and once with both from their schematics, so the extra steppings come with the extracted array and not with the output stage's drawing. At ff_hot with trim code 0 the output stage's schematic gives the same INL as its drawing (0.979 LSB). Why the two points after the first step, and how the sweep was brought to one of them, is in the section Linearity sweep and gmin stepping, under Extracted cells.

### Fast write pulses at the slow and hot crossing

`signoff sim signoff/crossings/kolstep_crossings.toml reset_pulse --corner ss_hot` (ss, 105 C, 1.62 V and 3.0 V, the array and the output stage extracted, 171 s of CPU) meets every pulse row there: the rise 11.95 ns, the fall 0.384 ns, the turn-on and turn-off delays 7.44 and 5.66 ns, the plateau 0.149 LSB (against -0.95 to -1.12 LSB at the corners before the cascode bias was rebuilt), the current left after a pulse 0.655 LSB and the bit line below 0.1 V 6.2 ns after a RESET pulse. `pulse_compliance_edge` misses there: at code 127 into 4.5 kOhm the cell has 383.76 uA 40 ns in against the ideal source's 387.13 uA (time constant 10.35 ns, DC current 399.78 uA), -1.070 LSB. The 72 fF of `iout` wiring costs about 0.45 LSB of it at the three corners, and the slow, hot, low-supply corner leaves the least room on the output cascode (178 mV on the schematic, above). The row is held at the three corners by CI, and the crossing stands in `signoff/pending` as `crossing_pulse_compliance_edge`.

## CPU time of the transient benches

CI on a clean clone of commit d1b71cd, the reworked output stage with every transient bench as before, was green but took 2581 s on 8 cores and 224.5 CPU minutes, against 30 minutes and 150 CPU minutes. Summed from the run folders of an earlier `signoff run signoff/kolstep.toml` of the same netlists (the datasheet plots ran beside it), the trim bench took about 78 minutes over its 39 runs, the linearity sweep 22 over 26, the fast write bench 20 over 9, the settling bench 18 over 3, the model bench 18 over 3 with one corner cut off at its 10-minute time-out, and the write bench 10 over 3; the planted reference short reruns the model bench at three corners for another 15. The long transients were step-limited: ngspice caps its internal step at tstep unless a maximum is given, so the settling run took 24000 points at 0.5 ns for 12 us, 23951 of them at the cap, and the trim run 5494 points at 5 ns. Each long run now gives its own cap, chosen on runs at tt against the figures at the old cap (`signoff sim`, array and output stage extracted):

| Bench | Cap | CPU of one run at tt | Figures at the old cap and the new |
|---|---|---|---|
| `settling` | 2 ns (0.5 ns before) | 315 s to 80 s | 0 to 127: 307.67 to 307.65 ns; 127 to 0: 216.79 to 215.85 ns; 24 to 12: 125.23 to 125.10 ns; 63 to 64: 12.94 to 12.90 ns |
| `write` | 2 ns (0.5 ns) | about 200 s (under the load of a whole run) to 71 s | worst level 0.02011 to 0.02006 LSB, RESET fall 76.22 to 75.81 ns |
| `reset_pulse`, the five pulses | 1 ns (0.5 ns) | 319 s to 148 s for the three runs of the corner | rise 11.92 to 11.83 ns, fall 0.2549 to 0.2550 ns, delay on 6.475 to 6.488 ns, delay off unchanged, plateau 0.080 to 0.072 LSB |
| `model`, chain sequences on the transistors and on the card | 2 ns (0.5 ns) | about 500 s (under the load of a whole run) to 185 s | every model row met at tt, edges 0.81 ns, plateau 0.045 LSB |
| `trim` | 20 ns (5 ns), and 16.2 us in place of 19.5 us | 96 s to 63 s with the cap alone (76 s at 10 ns); the shorter run was not timed on its own | codes, trimmed and untrimmed currents unchanged to 0.01 uA at tt, at ss_cold with the reference 15% high and at ff_hot with it 15% low and high; the thin-oxide spread at ff_hot, 15% low, 2.023 V before, 2.019 V at 5 ns or 10 ns on the shorter run and 2.015 V at 20 ns |

A cap of 5 ns on the settling run took it to 51 s but moved the step from full scale to idle by 3.9 ns, and a cap of 2 ns on the pulses moved the plateau to 0.039 LSB, so neither was kept. CI on a clean clone of commit 3a878ab, with the trim run at 10 ns, took 1765 s and 155.3 CPU minutes, still over, with the trim bench at 56 of them, so its cap went to 20 ns, which still leaves the post at least ten points in its last 0.2 us. The thin-oxide spread of the trim run is a sub-nanosecond peak that moves by a few mV with any change in the step sequence, the run's length included; that row stands in `signoff/pending` either way. Releasing reset at 0.3 us and starting the search at 1.5 us moved the untrimmed current by 0.05 to 0.38 uA (tt, and the three cases above), since the current is not yet settled there, so the run keeps 2.5 us before its search. The trim run starts its search at the third clock edge instead of the sixth: it starts from the DC operating point, so nothing settles before the search, and the post still averages the untrimmed current over 0.5 us before it and the trimmed current over the last 0.2 us, 1.7 us after `trim_done`. The model bench keeps a 20-minute time-out. The linearity sweep is a DC analysis and was left as it was.

CI on a clean clone of commit c1499ac, with the trim run at 20 ns, was green in 1671 s and 151.3 CPU minutes, still 1.3 over, on the machine of that session. The next session ran on another machine of the same kind (8 cores). There, commit 9a5a676, which differs from c1499ac only in leaving `make write` out of CI (its two simulations are the sign-off's own runs of `write` and `reset_pulse` at tt; `make write` took 77 s of CPU there by hand) and in printing each configuration's time, took 650 s and 61.3 CPU minutes. One trim run at tt took 23 s of CPU on that machine against 63 s on the earlier one, so the CPU minutes follow the machine as much as the benches. They also follow the load: nine trim runs at tt (nominal and eight samples) took 215 s of CPU at 4 jobs and 272 s at 8 jobs (`signoff sim ... trim --samples 8 -j N`), against about 20 s a run alone. Commit 4ad4688, with the linearity sweep at an integration order of 1 (section Linearity sweep and gmin stepping), took 510 s and 49.0 CPU minutes on that machine, 47.9 of them in `signoff/kolstep.toml`. Commit ea06102, which changed only documents, the plot script and the plots, repeated it in 591 s and 58.1 CPU minutes with every figure of `values.csv` the same, so on one machine the CPU minutes of CI vary by about a fifth from run to run.

## Placement moment and gradient

The rows `array_moment_x` and `array_moment_y` of `signoff/kolstep_array.toml` read the device positions back from the drawn GDS (`scripts/array_positions.py`) and print the legs' first moment about the input diode. The command also checks that the extracted netlist holds as many devices as the drawing places. A linear threshold gradient g moves the full scale by (gm/ID) g M in LSB, so at the units' gm/ID of 3.2 per volt and a gradient of 10 mV/mm, a moment of 1190 LSB um moves it by 0.038 LSB, a tenth of the `array_fs_ratio` window. The drawing has 0.000 LSB um in both directions. The planted fault `tests/faults/leg6_off_centre.patch` swaps leg 6 with the series unit three columns out, which gives 2194.6 LSB um in x and fails the row.

`make array-gradient` alters each schematic device's `delvto` to its own value plus g times its drawn distance from the input diode, at 10 mV/mm, and takes the DNL against the same deck without a gradient (`signoff/reports/kolstep_reports.toml`, schematic array):

| Corner | Gradient | Lowest DNL without, with (LSB) | Largest DNL shift (LSB) | At code | Full-scale shift (LSB) |
|---|---|---|---|---|---|
| tt | x | -0.0567, -0.0545 | -0.0421 | 64 | -0.0089 |
| tt | y | -0.0567, -0.0566 | -0.0094 | 8 | 0.0000 |
| ss_cold | x | -0.0979, -0.0934 | -0.0513 | 64 | -0.0102 |
| ss_cold | y | -0.0979, -0.0966 | -0.0112 | 8 | 0.0000 |
| ff_hot | x | -0.1061, -0.1043 | -0.0351 | 64 | -0.0063 |
| ff_hot | y | -0.1061, -0.1060 | -0.0081 | 8 | 0.0000 |

The shift at code 64 is the one column between leg 6 and the diode: (gm/ID) g times 128 columns of 11.43 um gives 0.047 LSB, against 0.042 simulated at tt. The full-scale shift in x comes from the series and stack units, which the leg moment does not count. With the faulty placement the same run at tt gave a full-scale shift of -0.080 LSB and a DNL shift of -0.121 LSB at code 64, in line with (gm/ID) g M = 0.070 LSB for its moment.

## Thin oxide over the chain

`write`, `trim` and `reset_pulse` print the widest spread at any instant, ground included, of every net that a thin-oxide device touches (107 nets in the core, 122 in the macro with the logic's output buffers), and `thin_ramp` does the same while vddio rises before vdd. The array is probed at its pins and at `op`, `om` and `dtop` only, since it is extracted. At ff_hot on the extracted array the ramp gives 1.980 V (1.202 V on `op` while vdd is still 0), which meets its row. In the first design `write` gave 2.047 V and `trim` 2.087 to 2.102 V. Every excursion beyond the rails is overshoot at a logic edge lasting under 1 ns, and no net stays beyond the rails once settled.

The 2.054 V that `trim` showed on the comparator's output stage was not a circuit effect. The trapezoidal rule rang sample by sample there, with `x` and `xb` alternating by 0.1 to 0.2 V on successive steps of 0.3 to 0.6 ns. `trim` now uses gear, as the other transient benches do, and the comparator's nets then stay below 1.99 V in it.

Three attempts followed, each kept. The figures are at ff_hot from `signoff sim signoff/kolstep.toml BENCH --corner ff_hot`, extracted array, other blocks schematic, and `trim` is at the nominal reference unless a range is given.

| Attempt | `write` | `trim` | `reset_pulse`, SET and RESET cell | Other figures that moved |
|---|---|---|---|---|
| First design | 2.047 V | 2.100 V | 2.047, 2.031 V | |
| 1. Each driver's input filtered (65 to 87 fF on the pin, 20 kOhm, then 7.5 to 11 fF), 17 to 23 fF on `inb` and `ind`, input NMOS W 0.5 to 1 | 2.003 V | 2.104 V (trapezoidal) | 2.011, 2.008 V | 63 to 64 settling 53.5 to 69.8 ns, driver crossing 1.368 to 1.554 V |
| 2. 30 to 40 fF on each driver output | 1.995 V | | 2.011, 2.008 V | 63 to 64 settling 60.8 ns, crossing 1.545 V |
| 3. The same filter on `wr_en` in the clamp, both shifter pull-downs on the filtered input, 17 to 23 fF on `wr_en_b`; `trim` on gear | 1.995 V | 2.015 to 2.018 V | 1.993, 2.006 V | delays 5.43 to 5.91 ns on and 1.34 to 1.81 ns off, `clamp_ramp` spread over the whole run 1.999 to 1.985 V |

A fourth change, 30 to 40 fF on the comparator's output, raised the RESET-cell figure to 2.009 V and the comparator's own toggling spread from 2.001 to 2.012 V, and it was taken out. At tt and ss_cold the kept design settles from 63 to 64 in 18.1 and 3.9 ns (12.6 and 1.4 ns before), and the drivers cross at 1.256 and 1.148 V.

What is left comes from fast edges that the macro does not shape. In `write` it is a switch gate kicked 13 mV up as its partner rises, and the bench's own `buf_2` on the code pins at 1.991 V and -7 mV. In `trim` it is the inner node of the kit's `buf_2` on the logic's outputs, at 2.012 V when the logic's output rises in 0.2 ns, and `trim_done` at -22 mV. In `reset_pulse` it is the comparator's output at 2.004 V and -26 mV, as the comparator toggles while a pulse into a RESET cell lifts the bit line past `vtrim`. Each is under 1 fC of overlap charge into a node of a few to tens of fF, so a further cut needs slower edges on nets that the kit's cells and the controller drive. The rows `thin_oxide_write`, `thin_oxide_trim` and `thin_oxide_pulse` stand in `signoff/pending` with these figures.

## Crossing corners

`make crossings` runs each block's shortest bench once at five corners outside the locked ones, from `signoff/crossings/kolstep_crossings.toml`, and `scripts/crossings.py` collects the figures into `build/reports/crossings.md`. The array ran extracted, every other block on its schematic. Only the input filters of the drivers and the clamp hold kit resistors and capacitors, so the passive corners repeat the ff_hot and ss_cold figures to every printed digit except in `drivers`, `clamp` and `reset_pulse`. The clamp and the fast write pulses also run at the two split supply pairs, where vdd and vddio sit at opposite ends of their ranges.

| Corner | Process | vdd | vddio | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 3.0 V | 105 C | high |
| ff_cold | ff | 1.98 V | 3.6 V | -40 C | low |
| ff_hot_low | ff | 1.62 V | 3.0 V | 105 C | low |
| ff_passive_high | ff | 1.98 V | 3.6 V | 105 C | high |
| ss_passive_low | ss | 1.62 V | 3.0 V | -40 C | low |
| ss_cold_split | ss | 1.62 V | 3.6 V | -40 C | high |
| ff_hot_split | ff | 1.98 V | 3.0 V | 105 C | low |

Each cell gives the figure and, in parentheses, its margin to the row's limit (negative when missed). `trim_dac_compliance` holds `ir` at the array's own gate voltage for 13.92 uA at that corner (1.35, 1.14, 1.30, 1.29 and 1.19 V).

| Row | Case | Limit | ss_hot | ff_cold | ff_hot_low | ff_passive_high | ss_passive_low |
|---|---|---|---|---|---|---|---|
| bias_thin_oxide | | 1.98 V max | 1.62 (0.36) | 1.98 (0) | 1.62 (0.36) | 1.98 (0) | 1.62 (0.36) |
| trim_dac_dnl_high | | 0.2 step max | 0.0154 (0.185) | 0.0130 (0.187) | 0.0101 (0.190) | 0.0098 (0.190) | 0.0213 (0.179) |
| trim_dac_dnl_low | | -0.5 step min | -0.0195 (0.481) | -0.0169 (0.483) | -0.0145 (0.486) | -0.0138 (0.486) | -0.0247 (0.475) |
| trim_headroom | ref_scale 0.85 | 0 mV min | 63.2 | 71.1 | 58.0 | 58.0 | 60.4 |
| trim_headroom | ref_scale 1.15 | 0 mV min | 60.6 | 68.4 | 65.5 | 67.6 | 57.6 |
| trim_dac_compliance | ref_scale 1.15 | 0 mV min | 9.49 | 63.3 | 31.8 | 63.4 | 51.3 |
| array_fs_ratio | | 0.997 to 1.003 | 0.9915 (-0.0055) | 0.99747 (0.0005) | 0.98938 (-0.0076) | 0.98887 (-0.0081) | 0.99912 (0.0021) |
| array_dnl | | -0.5 LSB min | -0.104 (0.397) | -0.038 (0.462) | -0.104 (0.396) | -0.106 (0.394) | -0.098 (0.402) |
| array_inl | ir_ua 8.65 | 1 LSB max | 0.883 (0.117) | 0.292 (0.708) | 0.977 (0.023) | 0.998 (0.002) | 0.186 (0.814) |
| array_inl | ir_ua 10.17 | 1 LSB max | 0.616 (0.384) | 0.168 (0.832) | 0.726 (0.274) | 0.754 (0.246) | 0.077 (0.923) |
| array_inl | ir_ua 12.1 | 1 LSB max | 0.384 (0.616) | 0.121 (0.880) | 0.530 (0.470) | 0.576 (0.424) | 0.174 (0.826) |
| array_input_voltage | ir_ua 8.65 | 1.25 V max | 1.147 (0.104) | 1.016 (0.234) | 1.099 (0.151) | 1.099 (0.152) | 1.058 (0.192) |
| array_input_voltage | ir_ua 12.1 | 1.25 V max | 1.281 (-0.031) | 1.099 (0.151) | 1.229 (0.021) | 1.228 (0.022) | 1.145 (0.106) |
| ladder_gate_cap | | 5 pF max | 3.31 (1.69) | 3.51 (1.49) | 3.33 (1.67) | 3.32 (1.68) | 3.50 (1.50) |
| leg_headroom | ir_ua 10.17 | 0 mV min | 106.8 | 374.7 | 129.3 | 148.1 | 282.1 |
| leg_headroom | ir_ua 12.1 | 0 mV min | 32.4 | 330.8 | 56.6 | 79.1 | 236.8 |
| cascode_headroom | ir_ua 10.17 | 0 mV min | 237.3 | 144.0 | 223.5 | 210.8 | 162.1 |
| cascode_headroom | ir_ua 12.1 | 0 mV min | 312.8 | 190.3 | 296.1 | 282.8 | 209.8 |
| unit_sigma | 20 samples | 0.43% max | 0.315 (0.115) | 0.481 (-0.051) | 0.321 (0.109) | 0.321 (0.109) | 0.472 (-0.042) |
| driver_crossing | | 1 V min | 1.122 (0.122) | 1.433 (0.433) | 1.131 (0.131) | 1.571 (0.571) | 1.171 (0.171) |
| mirror_gain | | 19.96 to 20.04 | 20.011 (0.030) | 20.012 (0.028) | 20.013 (0.027) | 20.015 (0.025) | 20.008 (0.032) |
| mirror_rout | | 0.45 MOhm min | 4.84 | 7.26 | 4.95 | 8.11 | 4.41 |
| mirror_settle_24_12 | | 500 ns max | 419 (81) | 315 (185) | 409 (91) | 405 (95) | 327 (173) |
| mirror_settle_idle | | 500 ns max | 463 (37) | 353 (147) | 453 (47) | 451 (49) | 361 (139) |
| comparator_offset_systematic | | -2 to 2 mV | 0.50 (1.50) | -0.06 (1.95) | -0.07 (1.93) | -0.10 (1.90) | 0.40 (1.60) |
| comparator_resolve | | 1000 ns max | 131.4 | 128.9 | 151.4 | 141.4 | 109.4 |
| comparator_thin_oxide | | 1.98 V max | 1.62 (0.36) | 1.98 (0) | 1.62 (0.36) | 1.98 (0) | 1.62 (0.36) |

The mismatch rows of the mirror and the comparator were not run at the crossings. Three rows of the array miss, and stand in `signoff/pending`:

- `array_fs_ratio` misses at the three 105 C corners and holds at both -40 C corners. It follows temperature, not process, and has the cause of the locked ff_hot miss.
- `array_input_voltage` at 12.1 uA misses at ss_hot (1.281 V against 1.25 V). The units run in strong inversion, where the mobility lost hot costs more gate voltage than the lower threshold gives back, and the slow threshold adds to it. The trim DAC it feeds still works there, as the compliance figure shows, and the project row `trim_dac_compliance_slow` holds the trim DAC with `ir` at 1.35 V at ss_cold (46.5 mV).
- `unit_sigma` misses at both -40 C corners (0.481% and 0.472%) and at the locked ss_cold too, which CI does not run, since CI holds mismatch rows at tt (0.386%). The unit's gm/ID rises from 3.21 per volt at tt to 3.96 at -40 C, so the same threshold mismatch gives about 23% more current mismatch. Holding 0.43% cold needs about 1.25 times the unit area.
- `array_inl` at 8.65 uA reaches 0.998 LSB at ff_passive_high (the locked ff_hot figure) and 0.977 LSB at ff_hot_low. INL is held at tt only, but little margin is left hot.

The comparator's `thin_vmax_toggle_v`, which no row holds, reads 2.0015 V at ff_cold and 1.993 V at ff_passive_high, from the same gate-drain kick at its own edges for under 0.1 ns.

The clamp and pulse rows ran at all seven corners, the two split pairs included, with the kept drivers and clamp input filter. Every one is met. The table gives the figure and its margin.

| Row | Limit | ss_hot | ff_cold | ff_hot_low | ff_passive_high | ss_passive_low | ss_cold_split | ff_hot_split |
|---|---|---|---|---|---|---|---|---|
| clamp_off | 1 LSB max | 0.654 (0.346) | 0.341 (0.659) | 0.597 (0.403) | 0.529 (0.471) | 0.408 (0.592) | 0.364 (0.636) | 0.597 (0.403) |
| clamp_leakage | 0.1 LSB max | 0.0015 | 4e-6 | 0.0066 | 0.0066 | 3e-6 | 3e-6 | 0.0066 |
| clamp_capacitance | 0.3 pF max | 0.232 | 0.224 | 0.226 | 0.226 | 0.230 | 0.230 | 0.226 |
| pulse_rise | 15 ns max | 12.96 (2.05) | 13.46 (1.54) | 13.04 (1.96) | 13.07 (1.93) | 13.30 (1.70) | 13.31 (1.69) | 13.05 (1.95) |
| pulse_fall | 5 ns max | 0.37 | 0.17 | 0.30 | 0.28 | 0.23 | 0.20 | 0.31 |
| pulse_delay_on | 10 ns max | 6.88 (3.12) | 5.33 (4.67) | 6.24 (3.76) | 6.31 (3.69) | 6.17 (3.83) | 6.25 (3.75) | 6.05 (3.95) |
| pulse_delay_off | 10 ns max | 3.21 (6.79) | 1.61 (8.39) | 2.21 (7.79) | 2.11 (7.89) | 2.56 (7.44) | 2.75 (7.25) | 2.06 (7.94) |
| pulse_plateau | 1 LSB max | 0.441 (0.559) | 0.080 (0.920) | 0.418 (0.582) | 0.373 (0.627) | 0.097 (0.903) | 0.059 (0.942) | 0.407 (0.593) |
| pulse_left | 1 LSB max | 0.659 (0.341) | 0.344 (0.656) | 0.601 (0.399) | 0.533 (0.467) | 0.411 (0.589) | 0.367 (0.633) | 0.601 (0.399) |
| pulse_bitline_low | 10 ns max | 3.70 (6.30) | 1.87 (8.13) | 2.61 (7.39) | 2.49 (7.51) | 2.89 (7.11) | 3.05 (6.95) | 2.47 (7.53) |
| pulse_set_levels | 0 max | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The clamp is weakest at ss_hot (ss, 105 C, 1.62 V and 3.0 V), where it leaves 0.654 LSB with code 127 and 0.659 LSB after a pulse, and its turn-off delay is longest there too (3.21 ns). The shifter flips at both split pairs. The spread over thin-oxide nets in `reset_pulse`, which no crossing row holds, reads 1.997 V at ff_cold, 1.990 V at ff_passive_high and 1.993 V at ff_hot_split, from the same edges as at ff_hot.

### Trim DAC cascode bias

With the cascode bias diode `xmcasbias` at W 16, the trim DAC with `ir` held at 1.35 V at ss_hot and the reference 15% high left the half-leg cascode at -6.6 mV of VDS - VDSAT. At vdd 1.62 V only 0.27 V is left for a unit and its cascode there, and the cascodes, in weak inversion at 105 C, had none of it. A wider diode lowers its VSG, raises `trimcas` and moves drop from the units to the cascodes. The attempts ran on a scratch copy of the crossings configuration with only `xmcasbias` changed:

| xmcasbias W | Compliance at ss_hot, 1.35 V | At ff_hot_low, 1.29 V | Lowest reference-side margin, six corners | trim_headroom at ss_cold, ref_scale 0.85 | Trim gain ratio at ff_hot | Outcome |
|---|---|---|---|---|---|---|
| 16 | -6.6 mV | 22.0 mV | 47.3 mV | 73.3 mV | 1.0026 | first cut |
| 20 | 9.5 mV | 40.7 mV | 67.6 mV | 60.4 mV | 1.0039 | taken |
| 24 | 22.3 mV | 38.8 mV | 53.4 mV | 50.4 mV | 1.0055 | dropped, the units become the limit |
| 32 | 12.0 mV | 16.2 mV | 30.5 mV | not run | not run | dropped |

W 20 costs 13 to 18 mV of the larger margins at tt, ss_cold and ff_cold and raises the trim DAC's gain by 0.01 to 0.13%, which runs against the array's full-scale error, so the product of the two spreads less over the locked corners (0.62% with W 16, 0.50% with W 20). `trim_dac`, `trim_dac_compliance`, `bias_op` and `trim` were run again at the three locked corners after the change, and every row held.

## Behavioural model

`va/kolstep.va` gives the settled current as izero + gain · ir_gain · iref · k · Σ w_i b_i with k = k0 + kstep t + khalf kstep half, followed by one state node that moves with tau_rise or tau_fall, a compliance knee (a tanh that leaves the current 1% short at `vknee` below `vddio`) and an output resistance term that scales with the current. The `model` bench fits every parameter at its corner from the mirror, the array at its pins, the bias and trim DAC, and the chain's 0 to 127 and 127 to 0 steps, and only `k0` is fixed at 0.85, since only its product with `ir_gain` can be observed. Figures from `signoff sim signoff/kolstep.toml model --samples 0`, extracted array:

| Corner | Transistors | Model | fs_error_pct | write_diff_lsb |
|---|---|---|---|---|
| tt | 401.88 uA | 401.69 uA | 0.047 | 0.291 (code 12) |
| ss_cold | 402.44 uA | 402.31 uA | 0.032 | 0.175 (code 12) |
| ff_hot | 400.94 uA | 400.73 uA | 0.055 | 0.434 (code 12) |

- The header that signoff gives a command bench carries neither the `osdi` line nor `set num_threads=1`, and its netlist holds only the listed cells. Each model deck loads the compiled model with `pre_osdi`, sets the thread count, and takes the kit's buffer and inverter from the kit library that the header names.
- The first records used one set of leg weights fitted at the nominal input current, so the model's INL did not move with the trim code (0.325 to 0.329 LSB at tt against 0.498 to 0.253 on the chain). The weights are now fitted at the trim DAC's current of each recorded code.
- The largest write difference is at code 12: the chain's fall slows as the mirror's input current falls, and one fall time constant can't follow that tail. The limit of the project row `model_write` is 0.5 LSB, half the band in which a level is judged.
- The trim DAC is a straight line in the model, so its DNL (within 0.03 step) is not modelled, and the mirror is one gain.

`make model-plots` plays a RESET pulse and a SET staircase through the model (`doc/kolstep_model.png`) and writes the long linearity records at trim codes 0, 7, 14, 21 and 31 (`build/reports/model_records.md`). The model follows the chain's INL within 0.05 LSB where both were run (0.478 against 0.498 LSB at tt and trim 0). At ff_hot the model puts the INL at 0.94 LSB and the highest DNL at +1.68 LSB at trim code 0. The chain itself shows +1.25 LSB of DNL at the 63 to 64 carry at ff_hot and trim 14. No row holds a positive DNL, and the INL row holds tt only.

The planted fault first removed one output unit of the mirror (a fitted gain of 18.969 and a model full scale of 380.80 uA at tt). Once the output stage was drawn, that patch no longer reached a simulated netlist, so the fault moved to the trim DAC, which stays schematic. `tests/faults/trim_reference_short.patch` removes two of its 46 reference-side units. In a copy of the tree at tt the fitted reference gain rose from 1.018 to 1.063 and the model's own full scale to 419.95 uA, which fails `model_fs_own` (401.70 uA without the patch), while `model_fs` stays met because the chain carries the same fault.

## Trim logic

The SAR's RTL did not change. `trim_logic` runs 45 cases around the model, with the comparator model at -10 mV of offset, and takes the expected code of each from the model's own DC currents over the 64 half steps. Its cases cover the reference from 0.85 to 1.15 in steps of 0.01, the threshold 0.1 step above and below the current of codes 2 and 29 with and without the half leg, saturation at codes 0 and 31, `trim_load` after reset (with `clk` stopped, then on a rising edge), `trim_start` held high, a second search and a reset in the middle of a search. All 309 checks passed, and the rounding-slip fault (the rounding decision inverted) fails 45 of them.

- The threshold cases at code 29 first missed their placement by 0.016 step, because the output resistance term makes the current not exactly linear in the reference. The placement repeats secant steps over DC runs until it lies within 0.001 step.
- The reset case first judged `iout` 50 ns after `rst_n` fell, while the model's current was still falling. The check moved to 350 ns after the edge.
- Three sweep points put a decision within 0.02 step of the threshold, where numerical noise could pick the side. Each is moved by 0.001 until it is clear, and its case line says so.
- In the first whole sign-off run after the model's time constants were refitted (84 and 108 ns at tt, against the 60 ns that the bench was written with), two state checks of `trim_logic` missed: `iout` judged 0.4 us after a `trim_load` and 0.35 us after `rst_n` fell was still 0.03 to 0.04 step from its DC value. Those checks now sample about 0.9 us after the change, near eight time constants, with the 0.02 step tolerance unchanged.
- With `trim_start` held high the SAR restarts on the edge after `trim_done`, so `trim_done` is high for one period in thirteen. The trim procedure releases `trim_start` before `trim_done` rises.

`trim_flow` runs the kit's OpenROAD flow on `kolstep_trim_sar` (1 MHz, 200 ns input and output delays, slow corner ss_n40C_1v60 and fast corner ff_100C_1v95, 5% derate, `OR_SEED = 1`). The routed block has 132 cells (12 flip-flops and 41 hold buffers among them) in 2432 um2 of core, with no routing or antenna violation, 793.7 ns of setup slack and 0.120 ns of hold slack at the fast corner. The flow took about 2 minutes on 8 cores. The antenna and DRC reports are empty when nothing is found, so the counts are read from the route step's metrics, with the DRC report still required.

## Datasheet plots and the tester load

`make plots` reruns the linearity, write, trim, compliance and power benches at the three corners (`build/plots`) and draws the datasheet's plots from their own tables. Its figures equal the sign-off run's to every printed digit where both exist. A trim search at tt with a capacitor across the 3.0 kOhm resistor still ended at code 14 and 401.8 uA with 30, 100 and 300 pF, and at code 16 and 410.5 uA with 1 nF, so the trim procedure limits the capacitance on `iout` to 100 pF (`trim_load_cap` in `signoff/reports/kolstep_reports.toml`).

## Bit-line clamp

The clamp figures below are from `signoff sim signoff/kolstep.toml clamp` and `clamp_ramp` on the core with the extracted array and every other block from its schematic, unless another run is named.

- The first shifter (PMOS W 1, NMOS W 4) tripped at 1.29 V of input with vdd at 1.62 V and vddio at 3.6 V at ss, -40 C, too close to the rail for a split supply pair. With PMOS W 0.42 and NMOS W 6 it trips at 1.09 V there and still flips with the NMOS shrunk to W 0.84.
- The latch had no defined state while vdd was down. After a 2 ms vddio ramp at ff_hot and at ff, 105 C with vdd 1.98 V and vddio 3.0 V, the clamp gate sat at 0 V, so the clamp was off until vdd came. A 2 us ramp came up right by chance. A vdd-sense branch now holds the shifter's off side low while vdd is below an nfet threshold, so the clamp is on from the start. It draws 0.41 uA or less from vddio once vdd is up.
- With vddio ramping over 2 us the latch resolved near 1.03 V, and the clamp gate jumped from 0.04 to 1.07 V in 25 ns. Its overlap put 5.0 uA (1.57 LSB) into the cell at tt in the core's ramp, and 0.72 to 2.27 LSB in runs of the clamp alone. A 0.81 pF MIM capacitor from the gate to vddio makes the gate follow vddio from the start, and the kick is now 0.2 LSB or less. The gate edges slowed from 0.3 to 0.8 ns to 0.7 to 1.9 ns.
- The gate's overlap pulled about 0.14 pC out of the bit line as the clamp turned off. A pulse at code 12 (38 uA) took about 4 ns to refill it, and its turn-on delay was 8.6 to 8.7 ns in `reset_pulse` (9.2 ns at ss, 105 C with the clamp alone) against 10 ns. A dummy of W 40, with drain and source on `iout` and its gate driven in antiphase, puts most of the charge back. The delay is now 5.1 to 5.9 ns at every corner and split pair, for 0.09 pF more on `iout` and about 0.4 ns more rise. Driving the dummy from the shifter's output did nothing, because its charge landed while the clamp was still on.
- The first power-up deck raised `wr_en` 12 us after the start, before the chain had come up, and took a full scale of 24 uA as its LSB, which gave a false 26 LSB. `wr_en` now rises at 30 us.
- Plot numbers in ngspice's control language count across analyses, so the clamp deck reads the AC plot's name from `$curplot`. The deck turns off the fallback to a transient operating point, so that a failed operating point ends the run.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Current left in 2.2 kOhm with `wr_en` low, code 127 | 0.460 LSB | 0.408 LSB | 0.529 LSB | 1 LSB |
| Leakage with `wr_en` high, output at 1.8 V | 4e-5 LSB | 3e-6 LSB | 0.0066 LSB (20.9 nA) | 0.1 LSB at ff_hot |
| Capacitance added to `iout` | 0.228 pF | 0.230 pF | 0.226 pF | 0.3 pF |
| Largest cell current during the rail ramp, vddio first | 0.460 LSB | 0.408 LSB | 0.529 LSB | 1 LSB |
| Cell current with vddio up and vdd still down | 0.208 LSB | 0.148 LSB | 0.222 LSB | |

The largest power-up current is the clamped current that stays once vdd is up. The channel is 11.6 Ohm at ss, 105 C with a 3.0 V gate and 10 mV across it, for the 13 Ohm of the architecture. The planted fault was first four clamp instances of W 6.6 instead of 66 in the schematic (4.68, 4.25 and 5.26 LSB at tt, ss_cold and ff_hot in a patched copy). With the output stage drawn it patches the layout script instead, which draws 2 of the 24 fingers, and the faults check of `signoff run signoff/kolstep.toml` found 4.81 to 6.15 LSB over the three corners.

## Fast write pulses

- The cell current is read in the cell's resistor. At the pin it includes the charge of the 2 pF of bit line, which shows edges that the cell never sees.
- With the first-cut clamp the overlap kick took the cell current to about -20 uA at code 127 and -35 uA at code 12 on each rising `wr_en`, and to about 55 uA at code 12 on each falling `wr_en`. The kick compensation of the clamp above removed most of it.
- A 0.5 ns step instead of 0.2 ns halved the SET-cell run (about 150 s to 71 s at tt) and moved the edges by 0.03 ns.

## Model of the write enable

- The model first charged only the bench cell, so its rise was 9.7 ns against 12.4 to 13.3 ns on the transistors. A fitted pin capacitance of 0.61 to 0.76 pF brings it within 1.14 ns. With its default of 0 the model gives exactly what the previous model gave.
- A clamp conductance linear in a first-order drive can't give both the 0.2 ns fall and the 0.9 to 1.8 ns turn-off delay, since matching the delay stretched the fall to 1.3 ns. The conductance now sets in at half the drive, which gives a fall of 0.41 to 0.50 ns against 0.15 to 0.36 ns on the transistors.
- The release charge of the first clamps (0.23 pC) delayed the code 12 rise by 3 ns. The model carries it as a fitted charge. After the clamp's kick compensation it fits to 11 to 25 fC.
- `make model-plots` stopped after its first corner, because signoff's summary line lists only the first figures and `fs_error_pct` had dropped out of it. The headline figures print first now, and the target reads the bench's own log.

## Write enable held high

Every existing bench holds `wr_en` high through a kit buffer. The table compares the figures at tt before the mode (commit 7aeae54) and after it, with the final clamp (`signoff sim signoff/kolstep.toml BENCH --corner tt --samples 0`, extracted array, other blocks schematic).

| Bench | Figure | Before | After |
|---|---|---|---|
| `write` | levels missed, worst level | 0, 0.4217 LSB | 0, 0.4233 LSB |
| `write` | RESET fall 90 to 10% | 237.05 ns | 237.23 ns |
| `write` | thin-oxide spread, nets | 1.874 V, 91 | 1.874 V, 93 |
| `settling` | 63 to 64 | 11.56 ns | 12.64 ns |
| `settling` | 0 to 127, 127 to 0, 24 to 12 | 399.7, 886.9, 360.9 ns | 400.2, 887.5, 361.5 ns |
| `power` | total at code 127 | 1.6745 mW | 1.6750 mW |
| `compliance` | full-scale change | 0.12066% | 0.12069% |
| `thin_ramp` | spread, full scale at 19 to 20 us | 1.800 V, 394.28 uA | 1.800 V, 394.29 uA |
| `trim` | reference nominal: code, full scale | 14, 401.8 uA | 14, 401.8 uA |
| `linearity` | DNL, INL at trim code 14 | -0.05458, 0.35826 LSB | -0.05458, 0.35827 LSB |
| `model` | full-scale error, write difference | 0.047%, 0.291 LSB | 0.047%, 0.290 LSB |

Two figures moved by more than their noise. The 63 to 64 step takes 1.1 ns longer, because the clamp adds 0.23 pF to the output node, about 10% of its capacitance, and the step's small current error now crosses the band a little later. Power rose by 0.5 uW, which is the clamp's vdd-sense branch from vddio. The write bench counts two more nets, `wr_en` and the clamp's inverter output. The input filters added later for the thin-oxide overshoot (see Thin oxide over the chain) moved the 63 to 64 step at tt again, to 18.1 ns.

## Linearity sweep and gmin stepping

The linearity bench solves the whole core at each of the 128 codes as one DC sweep in Gray order, with the array's switch gates driven by ideal copies of the code and the drivers running on the same codes. Between two codes the sweep takes seven more points (fifteen on the step away from code 0) that hand the moving switch pair over from one switch to the other, and only the codes are printed. With that, only the first point, which starts from no solution, goes into gmin stepping, once, at tt, ss_cold and ff_hot, at trim codes 0, 14 and 31 at tt, and in each of the 20 mismatch samples at tt.

signoff starts ngspice with `set ngbehavior=hsa`, which the kit's scale option needs. In that mode a DC sweep with no event-driven instance reruns the whole operating-point search at every point, so each of the 128 codes went through dynamic gmin stepping and a linearity run took about 186 s of CPU at tt. Decks run by hand without signoff's start-up file ignore the scale option, so they converge differently and are no guide. Every run below used signoff's start-up lines, run through `signoff sim` or by hand with the same file less `set norefvalue`, so that the log names the sweep value after each point that stepped.

- One adc_bridge watching `wr_en`, which changes nothing in the circuit, makes the sweep start each point from the last solution.
- After a toggle, ngspice starts the next point from a linear extrapolation of the last two, so the drivers of the bit that just switched start far past their rails. The sweep therefore drives the array's switch gates with ideal sources, and `linearity_drive_error` holds the drivers' outputs within 5 mV of them at every code. The drivers take the next code halfway between two codes, so that nothing changes abruptly at a code.

### Why the sweep stepped at ss_cold

At -40 C and ss a switch that carries the current of a few legs runs in weak inversion, and its source, the leg node (`d0` to `d6`), sits about one threshold below vdd: 0.79 to 0.83 V over the first 16 codes. `om` sits at the same level (0.81 V), so a switch steered into `om` has only 10 to 30 mV across it, and a switch that turns on in one step starts from almost no current. Newton's first step from there is the linear extrapolation of an exponential and sends the leg node about 1.2 V too far (`d0` to -0.42 V at code 15 to 14, and `d1` to -0.50 V at code 7 to 5 with 20 kOhm on `iop`, traced through a Verilog-A probe that prints its node voltages at each iteration). The leg unit reverses, the ladder nodes `n1` to `n6` and `op` swing by volts to kV in the next iterations, and with `iop` free the mirror input follows; the point does not come back. At tt and ff_hot the same switches sit in strong inversion with 1 to 3 mV across them, and the step converges in a few iterations.

The failing points took every bit and both directions (57 of the 127 steps at ss_cold), and 11 of the first 16 steps failed when each was solved on its own from the converged code before, nearly the same ones as in the sweep. The count did not follow the solver's tolerances or the node conductances, so no floating node is involved:

| Over the first 16 Gray steps at ss_cold (13 steppings as built) | Steppings |
|---|---|
| Newton limit 1000 | 11 |
| reltol 1e-2, vntol 1 mV, abstol 1 nA | 13, 14, 13 |
| 1 TOhm, 10 GOhm, 1 GOhm, 100 MOhm from every node to ground | 13, 12, 14, 12 |
| KLU in place of Sparse | the sweep stops at step 5 |
| Comparator input held at 0.4 V, clamp removed, `iout` held at 0.5 V | 9, 12, 11 |
| Drivers held at code 0 (the same steps failed, more of them twice) | 23 |
| `iop` held at 1.8 V by a source, or by a source stepped through the sweep's own `iop` voltages | 6, 1 |
| Mirror fed by an ideal current of the code in place of the array | 2 |
| Load on `iop`: 20 kOhm, a PMOS unit as a diode, a cascoded unit with its gate on `iop`, the same with its gate on its own drain | 4, 6, 10, 2 |

The array's output conductance at `iop` is 4 pS at code 1 and 60 pS at code 96 at ss_cold, so the load alone sets `iop`, and the count rose with the load's nonlinearity, from 1 with the stepped source to 13 with the gate drive. A second hazard is code 0: `op` carries no current there and floats on leakage (1.26 V at ss_cold, 1.35 V at tt, 1.37 V at ff_hot), so the step to code 1 starts `xcasp` from its leakage. That step was the one stepping after the first point at tt and ff_hot.

### The hand-over

Between two codes the gate that turns off falls from vdd towards 1.25 V while the other rises from 0 to just below it, the two meet at 1.25 V halfway, and then they swap roles. The eight points of a step, with `crossing` at 1.25 V:

| Point | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Gate turning off, fraction of the way from crossing to vdd | 1 | 0.55 | 0.2 | 0.05 | 0 | | | |
| Gate turning off, fraction of crossing | | | | | 1 | 0.965 | 0.83 | 0.4 |
| Gate turning on, fraction of crossing | 0 | 0.4 | 0.83 | 0.965 | 1 | | | |
| Gate turning on, fraction of the way from crossing to vdd | | | | | 0 | 0.05 | 0.2 | 0.55 |

At 1.25 V both switches and their leg stay saturated at every corner, so the leg current moves across without flowing from `op` to `om`. With both gates of one pair held at the same level, `iout` stays on its plateau between about 1.2 and 1.26 V at ff_hot, 1.38 V at tt and 1.5 V at ss_cold for bit 0 at code 9, and from about 1.3 V for bit 6 at code 16; above that the pair joins `op` to `om` (`iout` at code 9 reaches 150 uA at tt with both gates at vdd), and below it the MSB's leg starves. The step from code 0 takes sixteen points on the same path, so that `xcasp` takes its first current in smaller steps. The first iteration at each point takes the gate sources along their slope at the last point, so each gate is written as its own piecewise-linear function in the direction of the sweep. Written as the mirror image of the other, the rising gate followed the slope of the segment behind it, and the first four codes at ss_cold stepped three times after the first point.

Attempts, as steppings over the whole sweep (the first point's included) and CPU time of one run at ss_cold, on the schematic with the gate drive of commit f049c94 (user and system time of ngspice for the runs by hand, `signoff sim` user time for the first and last rows):

| Attempt | tt | ss_cold | ff_hot | CPU at ss_cold |
|---|---|---|---|---|
| Ideal gates stepped at each code, as before | 3 | 75 | 3 | 315 s |
| Crossing at 0.74 vdd, linear in eighths | 5 | 6 | 4 | 45 s |
| Crossing at 0.73 vdd, eighths closing in on it | 2 | 7 | 10 | 43 s |
| Crossing at 0.73 vdd, closing in, in quarters | 81 | 56 | 18 | 208 s |
| Crossing at 0.74 vdd, closing in, in sixteenths | 1 | 1 | 1 | 31 s |
| Every other point of the last | 1 | 1 | 4 | 22 s |
| Crossing at 1.2 V, eighths | 7 | 1 | 3 | 24 s |
| Crossing at 1.25 V, quarters | 84 | 43 | 8 | 158 s |
| Crossing at 1.25 V, eighths (2 at tt with trim code 31, at the step from code 0) | 1 | 1 | 1 | 19 s |
| The same, the sweep started at code 1 and ended at code 0 (3 at tt with trim code 31) | | 2 | | 30 s |
| Kept: crossing at 1.25 V, eighths, sixteenths from code 0 | 1 | 1 | 1 | 25.5 s |

Earlier attempts on the stepped sweep, at ss_cold with the keep-alive mirror: a Newton limit of 200 and 1000 gave 58 and 44 steppings against 68, the gates ramped linearly in half steps 4 (25 and 36 at tt and ff_hot), each code solved twice 96, and node damping 60 and 96. ngspice applies node damping to operating points only, not to the points of a DC sweep.

The kept run takes 29.5 s at tt and 27.0 s at ff_hot (`signoff sim`, user time), against 15.9 and 13.5 s before, and 10.5 CPU minutes for the nominal run and the 20 samples at tt against 4.9. Over the 25 linearity runs of CI that is about 1.5 CPU minutes more than before in all, since the ss_cold run gives back 290 s. CI itself was not run.

At the codes the currents agree with the stepped sweep's within 0.30 nA at ss_cold, 0.45 nA at tt (code 48, the largest in every mismatch sample too) and 0.29 nA at ff_hot, 1.5e-4 LSB at most; at tt with trim codes 0 and 31 within 0.64 and 0.25 nA. Rerun with reltol 1e-6, vntol 1 nV and abstol 1 fA, the two sweeps agree within 2 pA at tt and 1 pA at ff_hot, so they solve the same circuit, and the difference is how far each point's Newton iteration stops short of the solution under the kit's default tolerances. The printed figures move in their fifth digit or not at all:

| Figure | tt | ss_cold | ff_hot | tt, trim codes 0 and 31 | tt, 20 samples |
|---|---|---|---|---|---|
| `dnl_min_lsb` | -0.055616 to -0.055646 | -0.096937 to -0.096972 | -0.10446 to -0.10451 | -0.058513 to -0.058498, -0.050709 to -0.050732 | -0.08025 to -0.080264 at the lowest |
| `dnl_max_lsb` | 0.6543 to 0.65431 | 0.10722 | 1.2541 | 0.96148, 0.37065 to 0.37066 | 0.90468 to 0.9047 at the highest |
| `inl_max_lsb` | 0.36342 to 0.36343 | 0.076456 to 0.076458 | 0.7352 | 0.51261 to 0.51262, 0.23328 to 0.23331 | 0.56461 to 0.56462 at the highest |
| `lsb_ua`, `codes_checked`, `zero_ua` | unchanged | unchanged | unchanged | unchanged | unchanged |
| `drive_error_mv` | 0.0035236 to 0.00098044 | 4.9407e-06 | 0.54519 to 0.42723 | 0.0035236 to 0.00098044 | 0.0043689 to 0.001763 at the highest |

`drive_error_mv` falls to the value that both sweeps give with the tight tolerances: in the stepped sweep the driver outputs of a weakly held rail converged only to reltol.

### Extracted cells

With the array and the output stage extracted, the sweep steps 3 times at ss_cold with trim codes 0 and 14 and 2 times with trim code 31, 3 times at ff_hot with each trim code, and 2 times at tt (`signoff sim signoff/kolstep.toml linearity`, the drawn gate drive). The first point takes one, and the two points after it, the first two of the step from code 0, take one each; every later point takes none. Hand runs of the generated decks under signoff's start-up file (its `.spiceinit` less `set norefvalue`) traced them:

| Hand run of the first points, steppings | ss_cold | ff_hot |
|---|---|---|
| As generated | 3 | 3 |
| The sweep moved to a source connected to nothing, so that no point differs from the first | 3 | 3 |
| Step from code 0 in thirty-seconds or sixty-fourths of a code | | 3, 3 |
| 1 GOhm from `op` to ground (a check only) | 3 | 1 |
| The same, in the sweep of a source connected to nothing | 3 | 3 |
| Newton limit of the sweep at 2000 | 2 | |
| Source stepping or spice3 gmin stepping for the first point | 3 to 6 | 3 |
| The array's output cascode `xcasp` with source and drain swapped in the netlist, in the sweep of a source connected to nothing | 1 | |
| All three array cascodes swapped, the same sweep | 2 | |

So Newton fails to restart from the first point's gmin-stepped solution, whatever the sweep does next, and no change to the sweep's path removes it. Since the count also moved with the order in which the extraction names a cascode's source and drain, the array was drawn once with its three cascodes turned end for end, which puts their drains first in the extraction as in the schematic: the whole run at ss_cold still stepped 3, 3, 3 and 2 times, and the drawing was put back. A Newton limit of 2000 would hide slow points from the row rather than remove them, so it was not taken. The row `linearity_gmin` stood in `signoff/pending` at 3 until the cause below was found. At the codes the sweep's currents are unaffected: a point that steps ends at the same solution within the kit's tolerances, as the comparison with the stepped sweep above shows.

### ngspice's state slots

The traces above pointed at the restart, not at the circuit, so the DC sweep's own code was read (ngspice's `dctrcurv.c`, in its public repository). At every point the sweep rotates the state vectors, in which each device keeps its terminal voltages and charges, one slot along; after the first point it copies that point's states into one other slot only, and each later point takes its first Newton iteration from a prediction on those slots. ngspice keeps the integration order plus two slots, four at the default order of 2, so the second and the third points rotate in, as their working slot, one that no point has written and that holds zeros. From the fourth point on, the rotated slot holds an earlier solution. That is the count seen above: the first point, which has no earlier solution, and the two after it, whatever the sweep does, and 1 where a point's Newton still converges from zeros (the schematic cells, tt with trim codes 0 and 31).

The integration order has no part in a DC solution, so the linearity deck sets `.options maxord=1`, which leaves three slots and the second point alone on a slot never written. Hand runs of the generated ss_cold deck under signoff's start-up file:

| Hand run at ss_cold, steppings | Steppings | Which points |
|---|---|---|
| As generated, order 2 | 3 | the first, 0.125 and 0.25 |
| The adc_bridge replaced by a d_pullup, which has no analog input | 3 | the same |
| No event-driven instance | 302 by code 37, then stopped | every point |
| Order 1 | 2 | the first and 0.125 |

With the order of 1, `signoff sim signoff/kolstep.toml linearity` (the array and the output stage extracted, all 26 runs) steps twice at tt, ss_cold and ff_hot and at trim code 14, once at trim codes 0 and 31, and once or twice in each of the 20 mismatch samples, so `linearity_gmin` is met at every corner. Against the CI run of commit 9a5a676 the printed DNL and INL figures move by 4.4e-5 LSB at most (the lowest DNL of mismatch sample 16, -0.0627307 to -0.0627747 LSB) and mostly in their sixth or seventh digit, which is how far a point's Newton iteration stops short under the kit's tolerances, as above; lsb_ua, codes_checked, zero_ua and drive_error_mv are unchanged. The one stepping left after the first point is the same effect on the one slot left. An operating point run before the sweep to fill that slot would, by the same reading, start from no solution and step itself; it was not tried.

## Gate drive of the output mirror

The keep-alive (0.8 uA in the diode, twenty matched sinks on `dout`) is replaced by a gate drive. The input unit `xmin` has a gate of its own, `gin`, driven from the input `iin` (the cascode's drain) by a native follower `xnf`; the twenty output units sit on `gate`, which follows `gin` through a poly resistor `xrg`. The input loop (`iin`, follower, `xmin`, `xcin`) sees only the input unit's 0.3 pF of gate, so it settles both ways without the output gates' 4.7 pF, and since `xrg` carries no DC current the output gates sit at `gin`'s voltage exactly: the follower's offset does not reach the gain. `xnf` pulls the gates up as hard as a falling code needs, `xnb` pulls them down with about 60 uA, and `xrg` times `xnb`'s current (about 0.6 V) covers most of the gate's swing from idle to full scale, so that step settles as an RC of `xrg` and the gate line instead of slewing. A 0.3 pF MIM capacitor `xcc` on `iin` sets the loop's crossover. `xns` leaves about 10 nA in the input at code 0 (0.18 to 0.25 uA at `iout` over corners), so that the loop is defined there; nothing takes it back out.

| Device | Kit cell | W, L, nf | Why |
|---|---|---|---|
| `xnf` follower, `iin` to `gin` | nfet_03v3_nvt | 40, 0.5, 4 | VGS -0.25 to +0.03 V at full scale over corners, so `iin` sits within 0.25 V of the gate and `xcin` keeps 0.80 V (ff_hot) to 0.96 V (ss_cold) of VDS - VDSAT at 20.2 uA; nfet_05v0_nvt needs 0.35 to 0.6 V with its body effect and left `xcin` 42 mV at ff_hot. W 40 puts its pole at `gin` far above the crossover. |
| `xnb` gate pull-down | nfet_g5v0d10v5 | 120, 1, 6 | 24 times `xnbd`, about 60 uA |
| `xnbd` bias diode | nfet_g5v0d10v5 | 5, 1, 1 | 0.5 uA/um, weak inversion |
| `xmpb` bias source from `imir` | pfet_g5v0d10v5 | 1.25, 8, 1 | a sixteenth of `xmb`, about 2.5 uA; it scales with `xmb`'s current density |
| `xns` standing input current | nfet_g5v0d10v5 | 0.42, 20, 1 | about 10 nA |
| `xrg` gate isolation | res_high_po_0p35 | l 9 | 9.1 to 10.6 kOhm over corners, far above 1/gm of `xnf` (0.5 to 0.9 kOhm) |
| `xcc` loop capacitor, `iin` to `vddio` | cap_mim_m3_1 | 12.25 by 12.25 | 0.3 pF |

The drive draws about 62.5 uA from `vddio`: total power at code 127 rises from 1.675 to 1.837 mW at tt (`power`, schematic), 0.162 mW net of the keep-alive. `xnf` is a 3.3 V device: its drain is on `vddio` (3.6 V at ff_hot), its VDS reaches 1.6 V at ss_cold full scale and its gate about 2.8 V above the substrate at ff_hot, code 0. So its VDS and VGS stay within 3.3 V; only its drain junction to the substrate sees the full 3.6 V of `vddio` at the fast, high-supply corner. The kit's files on this machine give no voltage limit for the device, and no row judges it.

Attempts, on the mirror alone with the stand-in cascode of the mirror bench, 20.2 uA steps into 2.2 kOhm and 2 pF (peak is the largest current after the step from idle to 404 uA):

| Attempt | Phase margin, full scale | 0 to 127 | 127 to 0 | Peak | Why it was dropped |
|---|---|---|---|---|---|
| Follower from `iin` to all 21 gates, 42 to 134 uA, 0.3 to 0.7 pF on `iin` | 38 to 74 degrees | 113 to 281 ns | 188 to 380 ns | 457 to 844 uA | the follower's pull-down slews the 4.9 pF while `iin` falls to the array's floor, and `iin`'s recovery overshoots the gate |
| As above with 1 to 8 pF from `iin` to the gate line | 19 to 58 degrees | 159 to 396 ns | 64 to 218 ns | 534 to 723 uA | bootstrapped at mid frequencies, so it lowers the margin; overshoot stays |
| Class AB: a PMOS pull-down driven from `iin` through a replica follower and a PMOS level shift | 23 to 34 degrees | 180 to 326 ns | 178 to 298 ns | 595 to 723 uA | the level shift lags, and the quiescent current is a fraction of the bias |
| Input unit on its own gate, outputs through 5 to 20 kOhm, 0.2 to 0.5 pF on `iin`; kept: 60 uA, 9.9 kOhm, 0.3 pF | 72.6 to 73.2 degrees (kept) | 263 to 326 ns (kept) | 247 to 267 ns (kept) | 404 to 405 uA (kept) | |

In the whole core on the schematic the kept drive gives `settle_0_127` 248 to 317 ns, `settle_127_0` 195 to 201 ns, `settle_24_12` 109 to 126 ns and `settling` 7.6 to 31 ns over tt, ss_cold and ff_hot. The mirror input loop (`mirror_loop`, schematic, opened at the input unit's gate) has 69.6 to 72.4 degrees at code 127 (28 to 31 MHz) and 83.7 to 85.7 degrees at code 0 (79 to 90 kHz). `make mirror-room` on the schematic puts `iop` at 1.407 V with 468 mV of VDS - VDSAT on the `op` cascode (1.366 V and 426 mV before). The mirror gain is 20.016 to 20.021, and its spread over the bench's 5 and 20 seeds (0.45 to 0.58% and 0.533%) is that of the keep-alive mirror on the same seeds (0.47 to 0.60% and 0.547%), since only the units set it.

A first sizing at 80 uA and 8.4 kOhm settled 60 ns faster from idle, but its linearity sweep stepped three times at ff_hot; at 60 uA and 9.9 kOhm it steps twice at tt and ff_hot. At ss_cold the sweep steps at most points with either mirror, and the count rose from 65 with the keep-alive to 79 and 88 with the two sizings. The count is not the keep-alive's sinks: over the 16 Gray steps from step 32 of the whole core at ss_cold, in signoff's ngspice mode, the points after the first stepped 0 times with `iop` held by a source, once with a 20 kOhm resistor to a source, 2 times with one PMOS unit as a diode, 6 with the old mirror less its keep-alive, 9 with the old mirror and 10 with the gate drive at its first sizing. Holding `iout` at 0.5 V instead of the load took those 10 to 7, and an ideal `imir` sink to 12. The array's sweep at -40 C converges from its last point only while `iop` barely moves; the cause is the array's weak-inversion switches, and the sweep now hands them over between codes (Linearity sweep and gmin stepping).
