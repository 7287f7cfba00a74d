# Design notes

Each entry is a failure met while the first cut of the circuit was built, with its cause and the fix taken. Figures name the bench and corner that produced them. All runs are on schematic netlists with estimated wire loads.

## Timing of the trim run

One trim run (whole macro, SAR co-simulated in Icarus, 19.5 us of transient) was timed at tt before the other chain benches were written. It took 27 s of CPU on one thread, including the kit's cell netlists and the post, against the 120 s budget. The search ended at code 15 with 401.4 uA, from 397.0 uA untrimmed (`signoff sim signoff/kolstep.toml trim --corner tt --samples 0 --at ref_scale=1`).

## Operating points at the slow corner

| Target | Figure | Value at ss_cold |
|---|---|---|
| `make trim-headroom` | lowest VDS - VDSAT over the trim and bias devices, code 31, reference 15% low | 73.3 mV |
| `make cascode-op` | NMOS cascode gate | 1.886 V |
| `make cascode-op` | `op` over codes 1 to 127 | 0.653 to 0.816 V |
| `make cascode-op` | lowest cascode VDS - VDSAT | 221 mV |
| `make comparator-op` | tail VSD, VDSAT, current | 0.519 V, 0.186 V, 10.9 uA |

The cascode gate sits higher than the 1.5 V of the plan because `op` was placed at 0.65 V to keep the ladder's leg switches on at ss_cold. It stays inside the 1.5 to 2.8 V range of the bias source at every corner, with the least room at ff_hot (1.52 V).

## Bias generator and trim DAC

- Thin-oxide mirror devices in the bias block let the cascode-source nodes rise to 5.5 to 7.9 V while iref ramped with vddio, because the channel charge of the rising gates was dumped onto nearly floating nodes. The mirror moved to nfet_g5v0d10v5, with clamp devices from each cascode source to its gate that are off in operation.
- The first cascode-gate diode (W 1, L 4) left 0.22 V across the reference mirror against a VDSAT of 0.18 V. L 8 raised the gate to 1.36 V and the VDS to 0.35 V.
- The trim cascode bias was first too large (0.51 V across the units) and then too small (the reference cascode at 54 mV of margin at ff_hot, where an lvt unit needs only 0.32 V of VSG). A diode of W 16 gives the units 0.19 to 0.27 V.
- A 1 MOhm source impedance on the iref source took 0.7 to 1 uA at the pin, varying with the corner. The benches use 100 MOhm or more.
- I_R settles 12 to 13 us after vdd is up, because the 5 uA reference slews about 280 pF of trim mirror gate. Benches that power up just before a search must allow for it. The trim bench starts from the DC operating point.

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
- `ir` now sits at 1.06 to 1.23 V over corners and trim codes, above the 1.0 V first planned. The trim DAC was shown saturated up to 1.3 V at ss_cold. At ff_hot with the reference 15% high and a high trim code under trial, `ir` reaches 1.29 V and the leg margin falls to 22 mV.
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

## Attempts on the step from full scale to idle

The step from code 127 to 0 misses the 500 ns of the project row. Its tail is the discharge of the 4.9 pF mirror gate, which rises about 0.47 V once the input current stops and is charged only by the decaying diode current. The first 400 to 500 ns are the strong-inversion part of that discharge, which the keep-alive does not touch. The attempts below were run on the mirror alone with a 20.2 uA to 0 input step into 2.2 kOhm and 2 pF at ff_hot, without mismatch, and none was taken into the design.

| Attempt | 127 to 0 | 0 to 127 | 24 to 12 | Why it was dropped |
|---|---|---|---|---|
| First cut | 1017 ns | 473 ns | 429 ns | |
| Keep-alive doubled | 889 ns | 467 ns | 397 ns | output at code 0 spreads twice as far under mismatch |
| Keep-alive tripled | 807 ns | 463 ns | 371 ns | code-0 sigma about 0.8 uA, 0.1 mW more |
| Units W 20.8, L 4 (gate about 3.1 pF) | 729 ns | 315 ns | 289 ns | gain sigma about 0.51% by Pelgrom scaling, over the 0.5% budget |
| Smaller units with the keep-alive doubled | 623 ns | 313 ns | 267 ns | both costs, and still over 500 ns |

The gate has no headroom left for a buffer, because `iin` sits at 1.402 V at ss_cold full scale against the 1.4 V that the array's cascode needs. Reaching 500 ns needs either a smaller gate with a gain-sigma budget traded elsewhere in the chain, or a gate buffer that moves the `iin` floor. The keep-alive also leaves 0 to 0.65 uA at code 0 under mismatch (5 samples at ss_cold and ff_hot), because the twenty NMOS sinks can't track the weak-inversion ratio error of the PMOS copy.
