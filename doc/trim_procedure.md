# kolstep tester trim procedure

kolstep sets its own full-scale current during production test. The tester loads `iout` with a 3.0 kOhm precision resistor, holds `code` at 127 and applies 1.20 V to `vtrim`, so the target is 1.20 V / 3.0 kOhm = 400 uA. The on-chip comparator compares the voltage at `iout` with `vtrim`, and the trim SAR sets the 5-bit trim code `t` of the trim DAC, which scales the ladder's reference by k = 0.85 + 0.01065 t. The search tries the five bits from the most significant down and then a sixth, rounding trial with a leg of half a trim step, so the result is the nearest code rather than the code below. The tester reads the code from `trim_code[4:0]`, checks the trimmed current and stores the code in the chip's non-volatile memory. At every power-up the controller loads it back through `trim_load`.

![Trim search at tt](kolstep_trim.png)

## Setup

| Item | Setting | Accuracy |
|---|---|---|
| Load on `iout` | 3.0 kOhm precision resistor to `vss` | 0.1% at the test temperature, self-heating at 0.48 mW included |
| `vtrim` | 1.20 V source | 1.2 mV (0.1%) at the pin, noise and ripple included |
| `code[6:0]` | 127 | |
| `wr_en` | high, for the whole search and the measurement | |
| `clk` | 1 MHz, 50% duty | |
| `iref` | 10 uA sourced into the macro | the trim removes its error, from 15% low to 15% high |
| `vdd`, `vddio` | within their operating ranges | |
| `trim_load` | low | |

`wr_en` must be high. With `wr_en` low the bit-line clamp holds `iout` near 0 V, so the comparator would find the output below `vtrim` at every trial and the search would end at code 31.

The voltage source and the resistor must share one ground point at the macro's `vss` pin, because the comparator sees any drop between them as offset. The `vtrim` pin drives only the comparator's gate, so the source carries no DC current. Probe and wiring capacitance on `iout` must stay under 100 pF. The current moves by up to about 40 uA (0.12 V) between trials, and a capacitance C adds a time constant of 3.0 kOhm times C to each step. With the resistor in parallel with 30, 100 and 300 pF the search at tt with `iref` at 10 uA still ended at code 14 with 401.8 uA, as without a capacitor, while 1 nF left it at code 16 with 410.5 uA, outside the window (`signoff sim signoff/reports/kolstep_reports.toml trim_load_cap --corner tt --at ref_scale=1.0 --at cload=...`, extracted array and schematic blocks). The other corners and reference scales were not run with a capacitive load, so the limit keeps a factor of 3 below the largest value that passed.

## Accuracy

The full-scale window after trim is 392 to 408 uA, which is 2.0% either side of 400 uA. The table sums the errors of the search in the worst case. The trim step is 0.01065/k of full scale, so it is 1.07% near k = 1 and 1.25% near k = 0.85, and the rounding trial leaves at most half of the larger step. The comparator offset is taken from the sign-off run of the comparator bench (`signoff run signoff/kolstep.toml`, `comparator`, 10 mismatch samples at tt, schematic), where the samples' mean of 0.47 mV plus three times their sigma of 2.38 mV gives 7.6 mV. Without mismatch the offset is -0.10 to 0.40 mV over the corners. The trim DAC's DNL is the largest over the corners from the same run (`trim_dac`, 0.025 step at ss_cold, schematic).

| Error | Figure | Error of full scale |
|---|---|---|
| Rounding of the search, half a step at k = 0.85 | 0.63% | 0.63% |
| Comparator offset, three sigma | 7.6 mV of 1.20 V | 0.63% |
| Trim DAC DNL | 0.025 step of 1.25% | 0.03% |
| Resistor | 0.1% | 0.10% |
| Voltage source | 1.2 mV | 0.10% |
| Sum | | 1.49% |
| Window | | 2.0% |
| Margin | | 0.51% |

With the search's own errors at 1.29%, the resistor and the source together may take up to 0.71% before the window is used up. The figures of 0.1% each leave 0.51% of margin, which also covers the comparator's budget of 10 mV at three sigma (0.83%, which would leave 0.31%). Ten samples give only a rough estimate of the offset spread, so the tighter figures for the resistor and source should be kept. Note that the simulated search with an exact resistor and source gave 396.7 to 401.9 uA over 10 mismatch samples at each reference scale at tt, within 0.83% of 400 uA (`signoff run signoff/kolstep.toml`, `trim`, extracted array and schematic blocks).

## Sequence

The inputs `trim_start`, `trim_load` and `trim_in[4:0]` are sampled on the rising edge of `clk`. The tester should change them on the falling edge, half a period away from the sampling edge.

| Step | Action | Time |
|---|---|---|
| 1 | Apply `vdd`, `vddio` and `iref`, connect the resistor, set `vtrim` to 1.20 V, `code` to 127 and `wr_en` high, start `clk` | |
| 2 | Hold `rst_n` low, then release it. The trim register reads 14 and `trim_done` is low | at least 1 us low |
| 3 | Wait for the reference to settle | at least 20 us after the last of `vdd`, `vddio` and `iref` is up |
| 4 | Assert `trim_start` across one rising edge of `clk`, then release it | one period |
| 5 | The SAR runs six trials of two periods each | 12 periods |
| 6 | `trim_done` rises 12 periods after the edge that took `trim_start` | 12 us at 1 MHz |
| 7 | Read `trim_code[4:0]` | after `trim_done` |
| 8 | Measure the voltage across the resistor | at least 2 us after `trim_done` |
| 9 | Judge the part, then write the code to the non-volatile store | |

The trim DAC's reference settles 12 to 13 us after `vdd` comes up with `vddio` already there, and counts from `vddio` when `vddio` comes up last, because the 5 uA reference slews about 280 pF of trim mirror gate. A search started earlier decides on a current that is still moving, which is why step 3 waits 20 us. In each trial the code is held for one period while the chain settles, and the comparator output is sampled at the end of the second period. `trim_start` must be low again before `trim_done` rises, because the SAR starts a new search at the next rising edge on which it finds `trim_start` high, and that clears `trim_done`.

## Pass and fail limits

| Check | Pass | Fail |
|---|---|---|
| `trim_done` | high 13 us after the edge that took `trim_start` | low |
| Trimmed current at code 127 | 392.6 to 407.4 uA | outside |

The trimmed current is measured as the voltage across the 3.0 kOhm resistor divided by its value, with the search's code still in the register. The guard band of 0.6 uA on each side covers the resistor's 0.1% and a voltmeter error of 0.6 mV (0.05%), so a part that passes lies within 392 to 408 uA.

The trim code is not a pass criterion of its own. A final code of 0 or 31 means that the search ran into an end of the trim range, where the rounding no longer bounds the error. At code 31 the SAR cannot tell a current that rounds to 31 from one that would need a higher code, and at code 0 likewise for a lower code, so such a part rests on the current check alone. It is not rejected outright, because codes at the ends do occur in range: one of the 10 mismatch samples at tt with the reference 15% low ended at code 31 with 401.8 uA. The tester should log every code, because a population that gathers near either end points to a shift of the reference or the process.

## Storing and loading the code

The code read from `trim_code[4:0]` is written to the chip's non-volatile store. The `half` leg is used only during the search and is never stored.

| Signal | Sampled | Effect |
|---|---|---|
| `rst_n` low | asynchronously | trim register set to 14, `half` and `trim_done` cleared |
| `trim_load` high | on a rising edge of `clk` | `trim_in[4:0]` copied into the trim register, `half` and `trim_done` cleared, any running search stopped |
| `trim_start` high | on a rising edge of `clk`, while no search runs | search starts at code 16 |

After every reset the register holds 14 again, so the controller must load the stored code at every power-up and after every reset:

1. Release `rst_n` and start `clk`.
2. Set `trim_in[4:0]` to the stored code.
3. Hold `trim_load` high across at least one rising edge of `clk`, then release it.
4. Read `trim_code[4:0]` back and compare it with the stored code.

`trim_load` takes effect only on a clock edge, so `clk` must be running during the load. A load with the clock stopped leaves the reset code of 14 in the register. Once the code is loaded, `clk` may be stopped, since the register changes only on an edge with `trim_load` or `trim_start` high. `trim_load` takes priority over `trim_start`, and `trim_done` stays low after a load.
