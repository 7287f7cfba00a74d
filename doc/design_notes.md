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

- The kit's nfet_01v8 model does not divide the current exactly along a W-2W ladder. With the leg drains held fixed at tt, bits 5 to 0 come out at 0.995, 0.971, 0.929, 0.881, 0.845 and 0.834 of their weights, which gives an endpoint INL of 1.48 LSB at tt (1.06 at ss_cold, 1.91 at ff_hot) and a full scale 1.2 to 2.2% below 127/64 I_R (`array_dc`). A higher overdrive reduces the error. The first cut stops at `ir` of 1.0 V at ss_cold, and the row stays open.
- An input diode whose drain sat at its gate (about 0.95 V) left the leg switches off at ss_cold once the legs were matched to it. The legs now sit near 0.6 V, and the diode has a replica switch and its own thick cascode.
- A unit of 28 um2 gave a pair sigma of 0.47%. W 4.2, L 10 at the same overdrive gives 0.37% (`unit_pair`, 20 samples at tt).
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
- In the linearity sweep every code step of the whole core needs dynamic gmin stepping, about 1.7 s a code at tt. Replacing the output mirror by a source removed it, and so did removing the mirror's keep-alive sinks. The sweep is kept as it is, and its time is counted in CI.
- The step from code 127 to 0 settles to 1 LSB in 889 ns at tt (`settling`), against the 500 ns of the project row. The mirror gate is pulled up only by the keep-alive and the decaying diode current once the input falls to zero.
