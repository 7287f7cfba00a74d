# kolstep write driver

kolstep is a 7-bit current-steering DAC that sources 0 to 400 uA into a bit line of a phase-change memory bank, in steps of 3.15 uA. The memory controller drives `code[6:0]` to shape stepped RESET pulses and staircase-down SET pulses. It is a hard macro for SKY130 with a 1.8 V core rail and a 3.3 V output rail, and it sets its own full scale during production test through an on-chip trim search.

A reference current of 10 uA at `iref` is mirrored through a 5-bit trim DAC into the input diode of a W-2W ladder of identical nfet_01v8 units. The ladder steers binary-weighted currents of I_R down to I_R/64 into a summing node or a dump, and each leg, the termination included, has its own differential switch pair. Thick-oxide NMOS cascodes lift the summed current into the 3.3 V domain, where a cascoded PMOS mirror with a gain of 20 sources it at `iout`. A thick-oxide clamp from `iout` to `vss`, released by `wr_en`, gates that current into the bit line, so that RESET pulses get nanosecond edges while the code sets their amplitude ahead of time. During trim a two-stage comparator compares `iout`, loaded by a tester resistor, with the tester voltage at `vtrim`, and a successive-approximation register sets the trim code. The procedure is given in the tester trim procedure.

```
iref ─► bias ─► trim DAC ─► W-2W ladder ─► NMOS cascodes ─► PMOS mirror x20 ─┬─► iout ─► bit line
          │        ▲ t[4:0], half   ▲ code[6:0]   │ om to vdd                  │
          │        │                │                          wr_en ─► clamp to vss
          │     trim SAR ◄──── comparator ◄──── vtrim (tester), iout
          └──── bias for cascodes, mirror and comparator
```

## Features

- 7-bit W-2W current-steering DAC, 0 to 400 uA at an LSB of 3.15 uA
- Fast write mode: pulses gated by `wr_en` rise in 11.7 to 12.4 ns and fall in under 0.31 ns in the cell, and hold their level within 0.87 LSB of an ideal source at the 1.8 V compliance edge at tt, ss_cold and ff_hot
- DNL above -0.9 LSB at every code, corner and mismatch sample simulated
- Output compliance from 0 to 1.8 V with a 3.0 V output rail
- 5-bit trim of the full scale from 0.85 to 1.18 of nominal, with a half-step rounding trial
- Trim search of 12 clock periods at 1 MHz against an on-chip comparator, with the code stored off the macro and loaded back through `trim_load`
- 1.9 mW at full scale, typical
- Unit array (126.15 by 50.60 um) and output stage (101.98 by 168.17 um) drawn, analog core about 0.19 mm2 with the other blocks estimated

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| `vdd` | supply | 1.62 to 1.98 V | core rail, ladder, drivers, logic |
| `vddio` | supply | 3.0 to 3.6 V | output mirror, cascodes, bias, comparator |
| `vss` | ground | | |
| `iref` | input | analog | 10 uA reference current, sourced into the macro |
| `iout` | output | analog | bit-line current, 0 to 400 uA, output from 0 to 1.8 V |
| `vtrim` | input | analog | tester voltage, 1.20 V during trim |
| `code[6:0]` | input | vdd | DAC code |
| `wr_en` | input | vdd | write enable: high lets the current into `iout`, low clamps `iout` to `vss` |
| `clk` | input | vdd | trim clock, 1 MHz |
| `rst_n` | input | vdd | asynchronous reset, active low, sets the trim register to 14 |
| `trim_start` | input | vdd | starts the search on the next rising edge of `clk` |
| `trim_load` | input | vdd | loads `trim_in` into the trim register on a rising edge of `clk` |
| `trim_in[4:0]` | input | vdd | stored trim code |
| `trim_code[4:0]` | output | vdd | trim register |
| `trim_done` | output | vdd | asserted when the search has finished |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| `vdd` | 1.62 | 1.80 | 1.98 | V |
| `vddio` | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 105 | C |
| `iref` before trim | 8.5 | 10 | 11.5 | uA |
| Voltage at `iout` | 0 | | 1.8 | V |
| `clk` during trim | | 1 | | MHz |

## Electrical characteristics

Every figure below is simulated in ngspice with the SKY130 models. The corners are tt (1.8 V, 3.3 V, 27 C), ss_cold (1.62 V, 3.0 V, -40 C) and ff_hot (1.98 V, 3.6 V, 105 C). Min and max are taken over the three corners, and typical is tt, unless the condition says otherwise. Mismatch figures use fixed seeds at tt. Every bench that includes the analog core simulates the unit array and the output stage from the Magic extractions of their layouts (capacitance only), with every other block from its schematic. Block benches simulate their block alone, the drawn blocks from their extractions at their pins and every other block from its schematic. The Run column names the run that made each figure.

| Run | Command | Netlist |
|---|---|---|
| S | `signoff run signoff/kolstep.toml`, the sign-off run of the README's results, figures under `build/signoff/kolstep/spec` | core benches and the model bench: extracted array and output stage, other blocks schematic. Block benches: `array_dc`, `mirror` and `clamp` on the extractions, `array_margins` and `mirror_margins` and the other blocks on their schematics. Logic benches: RTL and the routed standard cells |
| A | `signoff run signoff/kolstep_array.toml` | drawn array |
| O | `signoff run signoff/kolstep_output.toml` | drawn output stage |
| area | `make area` | drawn cells and the kit generator's device footprints |
| P | `make plots`, one `signoff sim` run per corner and setting in `build/plots/NAME`, where NAME follows the P | extracted array and output stage, other blocks schematic |

### Transfer characteristics

`code` is swept over the 128 codes into 2.2 kOhm with the trim code at 14 and `iref` at 10 uA. One LSB is (I(127) - I(0)) / 127 of the same run, and INL is taken against the endpoint line.

| Parameter | Condition | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Resolution | | | 7 | | bits | |
| Full-scale current I(127) | | 400.7 | 401.8 | 402.4 | uA | P linearity_tt, linearity_ss_cold, linearity_ff_hot |
| LSB | | 3.153 | 3.162 | 3.167 | uA | P linearity |
| Zero-scale current I(0) | | 0.182 | 0.213 | 0.242 | uA | P linearity |
| DNL, lowest | | -0.105 | -0.056 | | LSB | P linearity |
| DNL, highest (code 64) | | | 0.654 | 1.254 | LSB | P linearity |
| INL | | | 0.363 | 0.735 | LSB | P linearity |
| INL | tt, trim code 0 and 31 | | 0.513, 0.233 | | LSB | P linearity_tt_trim_0, linearity_tt_trim_31 |
| DNL, lowest | 20 mismatch samples | -0.076 | | | LSB | S linearity |
| INL | 20 mismatch samples | | | 0.661 | LSB | S linearity |
| Output at code 0 | 20 mismatch samples | 0.182 | | 0.249 | uA | S linearity |

The zero-scale current is the gate drive's standing 10 nA in the mirror input, twenty times over. The DNL peaks at the major carries, highest at code 64 and at ff_hot, because the kit's nfet_01v8 divides current unevenly along the ladder and the series elements are only partly compensated. The DNL stays above -0.9 LSB everywhere, so the transfer is monotonic.

### Output

| Parameter | Condition | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Full-scale change, output 0 to 1.8 V | code 127, trim 14 | 0.039 | 0.039 | 0.054 | % | P compliance_tt, compliance_ss_cold, compliance_ff_hot |
| Output resistance of the output stage | 400 uA, output at 0.9 V, `wr_en` high | 10.25 | 12.90 | 12.90 | MOhm | S mirror, extracted output stage |
| Output stage gain | 20.2 uA in, output at 0.9 V, `wr_en` high | 20.012 | 20.015 | 20.017 | | S mirror, extracted output stage |

The full-scale change is largest at ss_cold, whose 3.0 V rail leaves the least headroom.

### Dynamic characteristics

Code steps are applied through kit buffers into 2.2 kOhm and 2 pF. Settling runs from the 50% point of the code edge to the last instant at which the current lies more than 1 LSB from the DC current of the new code.

| Parameter | Condition | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Settling, code 63 to 64 | | 6.8 | 12.9 | 25.2 | ns | S settling |
| Settling, code 0 to 127 | | 277 | 308 | 335 | ns | S settling |
| Settling, code 127 to 0 | | 216 | 216 | 224 | ns | S settling |
| Settling, code 24 to 12 | | 116 | 125 | 133 | ns | S settling |
| RESET fall, 90% to 10% | code 127 to 0 into a SET cell | 71.1 | 75.8 | 80.2 | ns | S write |
| Write level error, worst of nine | end of each 500 ns step | | 0.020 | 0.062 | LSB | S write |

The write sequence is 1 us at code 0, a RESET pulse at code 127 for 500 ns into a SET cell (2.2 kOhm and 2 pF), 500 ns at code 0, and a SET staircase of codes 96, 84, 72, 60, 48, 36, 24 and 12 at 500 ns a step. Each of the nine levels is judged against the DC current of its code, and no level missed by more than 1 LSB at any corner.

### Fast write mode

The controller sets the code with `wr_en` low, while the clamp holds `iout` near 0 V and takes the mirror's current. Once the code has settled it raises `wr_en` for the width of the pulse. A stepped RESET is a series of such pulses at rising codes, and a SET staircase runs through the code with `wr_en` high and ends with `wr_en` falling. With `wr_en` held high the macro works as through the code alone. The figures are for the current in the cell's resistor, 2.2 kOhm with 2 pF of bit line, with `wr_en` driven through a kit `buf_2`. Edges run from 10% to 90% of the plateau, delays from 50% of the `wr_en` edge to 50% of the cell current, and the plateau error is taken 40 ns into each 50 ns pulse against the DC current of its code. The bench plays five pulses (code 127, a stepped RESET at 96, 112 and 127, and code 12) and the end of a SET staircase, and each figure is the worst of them.

| Parameter | Condition | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Preset time, rising code | code 0 to 127, to 1 LSB | 277 | 308 | 335 | ns | S settling |
| Preset time, falling code | code 127 to 0, to 1 LSB | 216 | 216 | 224 | ns | S settling |
| Preset time, falling code | code 24 to 12, to 1 LSB | 116 | 125 | 133 | ns | S settling |
| Rise, 10% to 90% | slowest of five pulses | 11.72 | 11.83 | 12.37 | ns | S reset_pulse |
| Fall, 90% to 10% | slowest of six edges | 0.25 | 0.25 | 0.31 | ns | S reset_pulse |
| Delay, `wr_en` rising to current | longest of five | 6.49 | 6.49 | 7.14 | ns | S reset_pulse |
| Delay, `wr_en` falling to current | longest of six | 3.28 | 4.02 | 5.46 | ns | S reset_pulse |
| Plateau error, 40 ns into the pulse | largest magnitude, 2.2 kOhm | 0.072 | 0.072 | 0.083 | LSB | S reset_pulse |
| Compliance edge, 40 ns into the pulse | code 127 into 4.5 kOhm (1.8 V) and 2 pF, against an ideal source of the same DC current into 4.5 kOhm and 2.3 pF | -0.865 | -0.715 | -0.674 | LSB | S reset_pulse, `cell_ohm=4500` |
| Current left with `wr_en` low | largest, from 20 ns after each falling edge | 0.41 | 0.46 | 0.53 | LSB | S reset_pulse |
| Bit line back below 0.1 V | RESET cell (1 MOhm), code 127 | 3.67 | 4.40 | 5.84 | ns | S reset_pulse |
| Clamp current with `wr_en` high | ff_hot, fall of the stage's pin current from 0 V to 1.8 V with no input current |  | | 0.0068 | LSB | S clamp |
| Capacitance added to `iout` | output at 0.9 V, drawn stage less the mirror's schematic (limit 0.3 pF) | 0.239 | 0.250 | 0.261 | pF | S clamp |
| Pin capacitance of the output stage | output at 0.9 V, `wr_en` high, no input current | 0.350 | 0.363 | 0.377 | pF | S clamp |
| Input capacitance of `wr_en` and `code[6:0]` | MIM capacitor at the pin | 65 | 76 | 87 | fF | kit capacitor corners |

The rise follows the bit line's own time constant, 2.2 kOhm and 2 pF with the output stage's 0.36 pF, since the mirror keeps its current throughout. The bit line's swing kicks the output cascodes' gate bias, which a 40 uA bias diode takes back within the pulse, and the mirror's gate is driven by its own follower, so the plateau sits within 0.1 LSB of the DC current. At the 1.8 V compliance edge the cell current lags an ideal source into the same cell by 0.67 to 0.87 LSB 40 ns into the pulse, most of it the drawn wiring on `iout`; at ss, 105 C with the lowest rails it lags by 1.07 LSB (design notes, Drawn gate drive). The fall is the clamp turning on. The preset time depends on the direction of the code change, and a lower code should be set up the 127 to 0 figure ahead of its pulse. The plot shows the pulses at tt into a SET cell and the return of the bit line of a RESET cell.

![Fast write pulses into a SET cell and a RESET cell](kolstep_reset_pulse.png)

### Trim

The trim DAC scales the ladder's reference by k = 0.85 + 0.01065 t for the trim code t, so one trim step is 1.07% of full scale near k = 1 and 1.25% near k = 0.85. Untrimmed figures are at the reset code 14 with `iref` at 10 uA, and trimmed figures follow the search at code 127 into 3.0 kOhm with `vtrim` at 1.20 V. Errors are given against 400 uA.

| Parameter | Condition | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Full scale at trim code 0, over code 14 | tt | | 0.849 | | | P linearity_tt_trim_0, linearity_tt |
| Full scale at trim code 31, over code 14 | tt | | 1.184 | | | P linearity_tt_trim_31, linearity_tt |
| Trim DAC DNL, half leg included | | -0.025 | | 0.021 | step | S trim_dac, schematic |
| Untrimmed full scale | | 400.7 | 401.8 | 402.4 | uA | S trim, P trim_tt |
| Untrimmed full-scale error | | +0.17 | +0.44 | +0.59 | % | S trim, P trim_tt |
| Untrimmed full-scale error | 10 mismatch samples | -0.63 | | +1.65 | % | S trim |
| Trimmed full scale | `iref` 8.5, 10 and 11.5 uA | 397.7 | 401.8 | 401.8 | uA | S trim, P trim_tt |
| Trimmed full-scale error | `iref` 8.5, 10 and 11.5 uA | -0.57 | +0.44 | +0.44 | % | S trim, P trim_tt |
| Trimmed full-scale error | 10 mismatch samples at each `iref` | -0.78 | | +0.71 | % | S trim |
| Search time | from the edge that takes `trim_start` to `trim_done` | | 12 | | periods | S trim, P trim_tt |

The typical trimmed figure is the search at tt with `iref` at 10 uA, which kept code 14. The codes chosen at tt were 30, 14 and 1 for `iref` 15% low, nominal and 15% high, at ss_cold 30, 13 and 1, and at ff_hot 30, 14 and 2 (S trim).

### Trim comparator

| Parameter | Condition | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Input offset, systematic | 1.2 V common mode | -0.10 | 0.12 | 0.40 | mV | S comparator, schematic |
| Input offset, mean plus three sigma | 10 mismatch samples | | | 7.6 | mV | S comparator, schematic |
| Decision time | 1.5 mV overdrive | 109 | 149 | 149 | ns | S comparator, schematic |

The ten mismatch samples have a mean offset of 0.47 mV and a sigma of 2.38 mV.

### Supplies

| Parameter | Condition | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Total power, `vdd`, `vddio` and `iref` | code 127 into 2.2 kOhm | 1.77 | 1.94 | 2.13 | mW | P power_tt, power_ss_cold, power_ff_hot |
| `vdd` current | code 127 | 21.3 | 22.6 | 27.9 | uA | P power |
| `vddio` current, output current included | code 127 | 573.7 | 573.7 | 574.0 | uA | P power |
| Voltage at `iref` | 10 uA | 0.87 | 0.96 | 1.04 | V | P power, derived |

The supply currents are the averaged powers of the last 1 us divided by the rail voltage of the corner, and the `iref` voltage is the power left over divided by 10 uA. The `vddio` current holds about 172 uA besides the 401 uA output, of which about 62 uA is the mirror's gate drive and 40 uA the output cascodes' bias.

### Power-up

`vddio` may come up before or after `vdd`. While `vdd` is down the clamp is on, so the bit line stays near 0 V whatever `wr_en` does, and the cell current stays within 1 LSB through the rail ramp. The bias generator needs `vddio` at its level for 5 us. The trim DAC's reference takes its current from the bias generator, so it needs 20 us after the later of `vdd` and `vddio` before a write or a trim search. The controller then loads the stored trim code through `trim_load`.

| Parameter | Condition | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Bias start-up | `vddio` at its level to the mirror's bias within 1% | 1.86 | 1.89 | 1.93 | us | S bias_op, schematic |
| Reference start-up | `vdd` at its level to I_R within 1%, `vddio` first | 11.2 | 12.2 | 13.3 | us | S bias_op, schematic |
| Cell current during the rail ramp | `wr_en` low, code 127, `vddio` first | 0.41 | 0.46 | 0.53 | LSB | S clamp_ramp |

### Area

The unit array and the output stage are drawn. The other blocks are estimated from the kit generator's footprint of each device at its own W, L and finger count, times the routing overhead measured on the two drawn cells (2.40, their drawn area over their devices' footprints).

| Block | Area (um2) | Basis | Run |
|---|---|---|---|
| Unit array | 6383 (126.15 by 50.60 um) | drawn | A |
| Output stage | 17150 (101.98 by 168.17 um) | drawn | O |
| Bias generator | 35250 | estimated | area |
| Trim DAC | 117615 | estimated | area |
| Switch drivers | 7647 | estimated | area |
| Trim comparator | 2029 | estimated | area |
| Analog core | 186074 | 23533 drawn, 162541 estimated (156938 to 179788 with either cell's own overhead) | area |

The SAR logic and the wiring between blocks are not included.

| Parameter | Value | Run |
|---|---|---|
| Area ratio r, equation (2) of "W-2W Current Steering DAC for Programming Phase Change Memory", N = 7 | 44.1, or 28.1 with the compensation stacks counted | A |
| Output mirror units, input unit at the centre of 3 by 7 | first moment of the output units 0 um in x and y | O |
| Series resistance of the clamp path, contacts and metal | 3.182 Ohm | O |

![Drawn unit array](kolstep_array.png)

![Drawn output stage](kolstep_output.png)

### Behavioural model

`va/kolstep.va` models the output current from the seven code voltages, the trim code and half, `wr_en`, the output voltage and the output rail. The clamp is a fitted conductance that sets in at half its drive, with fitted turn-on and turn-off time constants, a release charge and a pin capacitance. Its parameters are fitted at each corner by the `model` bench from block runs of the transistor netlists. The defaults in the source are not a fitted set. The model is used with the card of its corner, which the `model` bench writes as `kolstep_fit.spice` in its run folder, `build/signoff/kolstep/spec/model/<corner>` after `signoff run signoff/kolstep.toml`.

| Parameter | Condition | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Full-scale error, model against transistors | code 127, trim 14, 10 uA, 2.2 kOhm | 0.000 | 0.000 | 0.007 | % | S model |
| Model's own full scale | same | 400.8 | 401.8 | 402.4 | uA | S model |
| Largest write-level difference, model against transistors | nine judged levels | 0.013 | 0.037 | 0.094 | LSB | S model |
| Largest edge or delay difference, model against transistors | 50 ns pulses at codes 127 and 12 | 0.81 | 0.81 | 1.04 | ns | S model |
| Largest plateau difference, model against transistors | 40 ns into the same pulses | 0.024 | 0.045 | 0.059 | LSB | S model |

![Model playing a RESET pulse and a SET staircase](kolstep_model.png)

### Trim logic

The trim SAR is synthesised and routed with the kit's OpenROAD flow on sky130_fd_sc_hd at a 1 MHz clock. It holds 132 cells, 12 of them flip-flops, in a core of 2432 um2, with no routing or antenna violation, 793.7 ns of setup slack at the slow corner and 0.120 ns of hold slack at the fast corner, with a 5% derate (S trim_flow). Its self-checking bench around the model passed 309 checks over 45 cases (S trim_logic), and no output is unknown after `rst_n` falls (S trim_reset).

## Plots

Each plot carries the command and netlist that made it in its bottom line.

![DNL and INL against code](kolstep_linearity.png)

![Write sequence into a phase-change cell](kolstep_write.png)

![Trim search](kolstep_trim.png)

![Full-scale current against output voltage](kolstep_compliance.png)

## Known limitations

The following figures miss the project's own limits and stand in the pending list of the sign-off.

| Parameter | Figure | Limit | Run |
|---|---|---|---|
| Largest thin-oxide voltage over the write sequence | 1.995 V at ff_hot | 1.98 V | S write |
| Largest thin-oxide voltage over the trim search | 2.015 V at ff_hot | 1.98 V | S trim |
| Largest thin-oxide voltage over the fast write pulses | 1.996 V (SET cell), 2.004 V (RESET cell) at ff_hot | 1.98 V | S reset_pulse |
| Array full scale over 127/64 I_R | 0.989 at ff_hot | 0.997 to 1.003 | S array_dc, extracted array |
| INL under mismatch (stretch) | 0.661 LSB | 0.5 LSB | S linearity |
| Cell current 40 ns into a pulse at the compliance edge, ss, 105 C, 1.62 V and 3.0 V | -1.070 LSB | -1 to 1 LSB | `signoff sim` of the crossings configuration, `reset_pulse` at ss_hot |

The thin-oxide excursions are switching overshoot at logic edges, under 1 ns, on the switch gates, the comparator's output and the kit's own buffers. The array's full-scale shortfall is trimmed out with the rest of the gain error. The compliance-edge figure at the slow, hot, low-supply crossing is outside the three corners that the sign-off holds; most of the lag is the drawn wiring on `iout`.
