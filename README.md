# kolstep

kolstep is a trimmed 7-bit current-steering write driver for the phase-change memory bank of an embedded non-volatile memory on SKY130. It sources 0 to 400 uA into a bit line in steps of 3.15 uA, so that the memory controller can shape stepped RESET pulses and staircase-down SET pulses. It is delivered as a hard macro with its production trim, a 5-bit successive-approximation search against an on-chip comparator.

The current division is a W-2W ladder of identical nfet_01v8 units (Gupta, Saxena, Campbell and Baker, "W-2W Current Steering DAC for Programming Phase Change Memory", sections II and III). Every leg, the termination included, has its own differential switch pair, so the two last legs see identical switches. Thick-oxide NMOS cascodes lift the steered current into the 3.3 V domain, where a cascoded PMOS mirror with a gain of 20 drives the bit line. A clamp from `iout` to `vss`, released by `wr_en`, gates that current for RESET pulses with nanosecond edges.

```
iref ─► bias ─► trim DAC ─► W-2W ladder ─► NMOS cascodes ─► PMOS mirror x20 ─┬─► iout ─► bit line
          │        ▲ t[4:0], half   ▲ code[6:0]   │ om to vdd                  │
          │        │                │                          wr_en ─► clamp to vss
          │     trim SAR ◄──── comparator ◄──── vtrim (tester), iout
          └──── bias for cascodes, mirror and comparator
```

## Blocks

| Block | Cell | File | Supply |
|---|---|---|---|
| Wide-swing cascode bias generator | `kolstep_bias` | `spice/kolstep_bias.spice` | vddio |
| 5-bit trim DAC with a half-step leg, cascoded pfet_01v8_lvt | `kolstep_trim` | `spice/kolstep_trim.spice` | vdd |
| W-2W ladder with switch pairs | `kolstep_ladder` | `spice/kolstep_ladder.spice` | vdd |
| NMOS cascodes and their bias | `kolstep_cascode` | `spice/kolstep_cascode.spice` | vddio |
| Unit array (ladder and cascodes), drawn | `kolstep_array` | `spice/kolstep_array.spice`, `layout/kolstep_array.py` | vdd, vddio |
| Switch drivers | `kolstep_drivers` | `spice/kolstep_drivers.spice` | vdd |
| Cascoded PMOS output mirror, gain 20 | `kolstep_mirror` | `spice/kolstep_mirror.spice` | vddio |
| Bit-line clamp with its driver and level shifter | `kolstep_clamp` | `spice/kolstep_clamp.spice` | vddio, vdd |
| Output stage (mirror and clamp), drawn | `kolstep_output` | `spice/kolstep_output.spice`, `layout/kolstep_output.py` | vdd, vddio |
| Two-stage trim comparator with down-shifter | `kolstep_comparator` | `spice/kolstep_comparator.spice` | vddio, vdd |
| Analog core (wiring) | `kolstep_core` | `spice/kolstep_core.spice` | |
| Trim SAR | `kolstep_trim_sar` | `rtl/kolstep_trim_sar.sv` | vdd |
| Macro (core and SAR) | `kolstep` | `spice/kolstep.spice` | |

The unit array and the output stage are drawn. Every bench that includes the core simulates the Magic extractions of their layouts (capacitance only), and the other blocks are simulated from their schematics. The SAR runs in the macro netlist as an Icarus co-simulation of the RTL (`rtl/kolstep_trim_sar_cosim.sv` gives it the single input and output vectors that ngspice needs), with kit standard cells on its outputs.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| `vdd` | supply | 1.62 to 1.98 V | core rail, ladder, drivers, logic |
| `vddio` | supply | 3.0 to 3.6 V | output mirror, cascodes, bias, comparator |
| `vss` | ground | | |
| `iref` | input | analog | 10 uA reference current, sourced into the macro |
| `iout` | output | analog | bit-line current, 0 to 400 uA, output from 0 to 1.8 V |
| `vtrim` | input | analog | tester voltage, 1.20 V during trim |
| `code[6:0]` | input | vdd | DAC code from the controller |
| `wr_en` | input | vdd | write enable: high lets the current into `iout`, low clamps `iout` to `vss` |
| `clk` | input | vdd | trim clock, 1 MHz |
| `rst_n` | input | vdd | asynchronous reset, active low, sets the trim register to 14 |
| `trim_start` | input | vdd | starts the search on the next rising edge of `clk` |
| `trim_load`, `trim_in[4:0]` | input | vdd | loads `trim_in` into the trim register on a rising edge of `clk`, so `clk` must run during a load |
| `trim_code[4:0]` | output | vdd | trim register |
| `trim_done` | output | vdd | asserted when the search has finished |

## Trim search

The tester holds `code` at 127, loads `iout` with a 3.0 kOhm precision resistor, sets `vtrim` to 1.20 V and pulses `trim_start`. The SAR tries the five trim bits from the most significant down and clears a bit when the comparator reports `iout` above `vtrim`. A sixth trial turns on the half-step leg, and the code is incremented (saturating at 31) when `iout` is still below `vtrim`, so the search rounds to the nearest code. Each trial lasts two clock periods, and `trim_done` rises twelve periods after the start. The result is read from `trim_code` and is later restored through `trim_load`. `wr_en` must be high during the search, since the clamp would otherwise hold `iout` near 0 V and the search would end at code 31.

## Fast write mode

Through the code alone the output follows the mirror's gate drive, so full scale settles to 1 LSB 277 to 335 ns after a code edge from idle and idle 216 to 224 ns after a step down from full scale (`settling` in `signoff run signoff/kolstep.toml`, array and output stage extracted). The fast write mode separates the amplitude from the pulse. The controller sets the code with `wr_en` low, while the clamp, a thick-oxide NMOS of W 264 from `iout` to `vss`, takes the mirror's current near 0 V. It then raises `wr_en` for the pulse width and drops it again. The mirror never moves, so the cell current rises with the bit line's own time constant and falls as fast as the clamp's gate turns on. With `wr_en` held high the macro behaves as without the mode.

The preset time depends on the direction of the code change. A higher code settles in up to 335 ns, and a lower one in up to the settling time from 127 to 0, 224 ns (the same run). A stepped RESET is a series of such pulses at rising codes, and a SET staircase runs with `wr_en` high and ends with `wr_en` falling. The clamp's gate is driven from `vddio` through a level shifter, and a vdd-sense branch turns the clamp on while `vdd` is still down, so the bit line stays near 0 V through power-up. The figures of the pulses at each corner are in the results below, and their timing table is in the datasheet.

## Feedback loops

Five blocks hold a linear loop, each a diode connection taken through a cascode, where a device's gate is driven from the drain of the cascode above it (in the output mirror through a native follower). Two hold a latch. `make loops` breaks each linear loop at its gate by double injection and prints the crossover and phase margin at tt, ss_cold and ff_hot and at three currents, from the blocks' schematics with their bias nets held by sources. The table gives the least margin of each loop over those nine cases (`make loops`, `build/reports/loops.md`, run on commit 3a878ab).

| Block | Loop | Crossover | Least phase margin |
|---|---|---|---|
| Bias generator | reference input, `iref` through cascode `xmcr` | 478 to 668 kHz | 83.1 degrees, ss_cold, reference 15% high |
| Bias generator | input of the `icas` source, `pref` through cascode `xmpc0` | 46.3 to 68.4 MHz | 71.3 degrees, ff_hot, reference 15% low |
| Trim DAC | reference side, `trimref` through cascode `xmcd` | 71 to 151 kHz | 85.8 degrees, ff_hot |
| Unit array | input diode, `ir` through replica switch and cascode | 1.46 to 2.58 MHz | 100.7 degrees, ff_hot |
| Output mirror | input, `iin` through cascode `xcin` and follower `xnf` to the input unit's own gate `gin` | 75 kHz to 32.8 MHz | 68.8 degrees, ff_hot, full scale |

Every loop crosses unity once. The latches are the clamp's level shifter and the comparator's down-shifter keeper. Each has one stable state when its input is driven and two when it is left alone, and each edge crosses mid-swing once and settles without ringing. The shifter has no hysteresis at ff_hot, where its pull-downs overpower the cross-coupled pair, and while `vdd` is down the vdd-sense branch chooses its state. The switch drivers and the comparator's amplifier are feed-forward, and so is the mirror's output gate line, which follows the input unit's gate through a resistor outside the loop. The trim search closes a loop through the comparator and the SAR, but it takes one decision per trial and has no phase margin.

## Layout

The unit array is drawn by `layout/kolstep_array.py` from one placement table, with every device from Magic's SKY130 generators as one finger of the schematic's size and the wiring in straight met1 to met4. Leg 6 sits one unit pitch beside the input diode, the other legs are balanced across it so that the first moment of the legs' binary weights about the diode is zero in x and in y, the series pairs are mirrored through the diode, dummies close every row, each switch pair sits beside its leg, and the thick-oxide cascodes sit on the centre line below the ladder.

![Drawn unit array](doc/kolstep_array.png)

| Figure | Value |
|---|---|
| Drawn area | 126.15 by 50.60 um (6383 um2) |
| Devices | 62, and 10 dummies |
| Fill factor over the bounding box, over the ladder rows | 0.138, 0.267 |
| Switch factor alpha (unit W L over switch W L) | 90 |
| Area ratio r of equation (2) of the W-2W paper, N = 7 | 44.1, or 28.1 with the 11.5 unit areas of the compensation stacks counted |
| Ladder against a plain binary array of 127 units and 14 switches | 3.89 times smaller |
| First moment of the legs about the input diode | 0.000 LSB um in x and in y |

The figures are from `signoff run signoff/kolstep_array.toml` and from the drawing's own read-back. The thick-oxide row leaves two empty corners, so the bounding box is about twice the ladder rows' area. The row on the moment holds it within 1190 LSB um, which keeps the full-scale shift under a 10 mV/mm threshold gradient below 0.038 LSB.

### Output stage

The output mirror and the bit-line clamp are drawn as one cell, `kolstep_output`, by `layout/kolstep_output.py` in the same way, with the helpers that both scripts share in `layout/common.py`. From the bottom the cell holds the clamp's four instances of six fingers with the MIM capacitors beside them, the cascode row, the three unit rows and the mirror's gate drive. The 21 mirror units (W 26, L 5) form a common centroid of 3 rows by 7 columns with the input unit at the centre and a dummy at both ends of every row, so the first moment of the 20 output units about the input unit is zero in x and in y. The 20 output cascodes are drawn as one device of 20 fingers whose drain stripes are each shared by two fingers, with the input cascode and the cascode bias diode beside them. `iout` runs from the cascodes' drains on a met3 collector and a met4 riser through the clamp's shared drain stripes to the pin, and a MIM capacitor from the clamp's inverted gate drive to `iout` cancels the clamp's release charge. The gate drive (follower, pull-down, gate resistor, loop capacitor, bias source and standing sink) fills the top band, and the input unit's own gate leaves its pad straight up on met4. The inverter's nets `wr_en_f` and `wr_en_b` are labelled, so that benches can read the thin-oxide voltages on the extraction.

![Drawn output stage](doc/kolstep_output.png)

| Figure | Value |
|---|---|
| Drawn area | 101.98 by 168.17 um (17150 um2) |
| Devices | the schematic's 76, drawn as 57 device cells (the 20 output cascodes as one), and 6 dummies |
| Wiring capacitance | 1490 fF in all, 72.2 fF of it on `iout` |
| Gain at 20.2 uA in, output at 0.9 V, `wr_en` high | 20.012 to 20.017 over the three corners |
| First moment of the output units about the input unit | 0.000 um in x and in y |
| Series resistance of the clamp path, `iout` pin to `vss` pin | 3.182 Ohm (1.795 Ohm on the `iout` side, 1.387 Ohm on the `vss` side) |

The figures are from `signoff run signoff/kolstep_output.toml` and its extraction. The series resistance is counted from the drawing by `scripts/clamp_path.py` (the licons on the drains and sources, mcon and via cuts, and the metal squares along each stripe and strap) at the kit's high-end sheet and contact values, because a capacitance-only extraction does not see it. It is held to 4 Ohm, which with the 13 Ohm of channel keeps the clamp under the 17 Ohm that leaves 1 LSB in a 2.2 kOhm cell. The moment is held within 500 um, which keeps the gain shift under a 10 mV/mm threshold gradient below 0.1%. The planted layout fault moves the input unit to a corner and reads 417.7 um in x and -588.4 um in y. The design notes (Drawn output stage) give the attempts of the redraw, the kick capacitor's sizing and where the pin capacitance lies.

### Area of the macro

| Block | Devices | Area (um2) | Basis |
|---|---|---|---|
| Unit array `kolstep_array` | 62 | 6383 | drawn |
| Output stage `kolstep_output` | 57 drawn cells | 17150 | drawn |
| Bias generator `kolstep_bias` | 41 | 35250 | estimated |
| Trim DAC `kolstep_trim` | 181 | 117615 | estimated |
| Switch drivers `kolstep_drivers` | 195 | 7647 | estimated |
| Trim comparator `kolstep_comparator` | 15 | 2029 | estimated |
| Analog core | 551 | 186074 | 23533 drawn, 162541 estimated |

`make area` (`scripts/area.py`) draws every device of the blocks still schematic with the kit's Magic generator at its own W, L and finger count, guard ring included, and sums the bounding boxes. That sum is multiplied by the routing overhead of the two drawn cells, their drawn area over the bounding boxes of their placed devices (2.66 for the array, 2.32 for the output stage, 2.40 for both together). With either cell's own overhead the estimate lies between 156938 and 179788 um2. The trim DAC, with its 160 units of W 11 and L 20, takes 72% of the estimated area. The SAR logic and the wiring between blocks are not counted.

## Results

The figures below are from `signoff run signoff/kolstep.toml` in `.ci/run` on a clean clone of commit 4ad4688, with the unit array and the output stage simulated from the Magic extractions of their layouts and every other block from its schematic (signoff's own table labels these rows "on the schematic", since the other blocks have no layout). Corners are tt (1.8 V, 3.3 V, 27 C), ss_cold (1.62 V, 3.0 V, -40 C) and ff_hot (1.98 V, 3.6 V, 105 C), and mismatch runs use fixed seeds at tt.

| Row | Limit | Worst | Where | Range | Status |
|---|---|---|---|---|---|
| DNL, every corner | -0.9 LSB or more | -0.105 LSB | ff_hot | -0.105 to -0.056 | met |
| DNL, 20 mismatch samples | -0.9 LSB or more | -0.076 LSB | tt | -0.076 to -0.041 | met |
| INL (endpoint), trim codes 0, 14 and 31 | 1.0 LSB or less | 0.513 LSB | tt, trim 0 | 0.233 to 0.513 | met |
| INL, 20 mismatch samples (stretch) | 0.5 LSB or less | 0.661 LSB | tt | 0.293 to 0.661 | missed, stretch |
| Full scale after the trim search, reference 0.85, 1.0 and 1.15 | 392 to 408 uA | 397.7 uA | tt, 1.15 | 397.7 to 401.8 | met |
| Full scale after the trim search, 10 mismatch samples at each reference | 392 to 408 uA | 396.9 uA | tt, 1.15 | 396.9 to 402.8 | met |
| Full-scale change, output 0 to 1.8 V, vddio 3.0 V | 1% or less | 0.054% | ss_cold | | met |
| Settling 63 to 64 into 2.2 kOhm and 2 pF | 300 ns or less (150 ns stretch) | 25.2 ns | ff_hot | 6.8 to 25.2 | met |
| Total power at code 127 | 3 mW or less | 1.943 mW | tt | | met |
| Write levels missed, typical | 0 | 0 of 9 | tt | | met |
| Write levels missed, every corner | 0 | 0 of 9 | every corner | worst level 0.062 LSB off (ss_cold) | met |
| Model full scale against the transistors | 0.5% or less | 0.007% | ff_hot | 0.000 to 0.007 | met |
| Trim logic bench around the model, 45 cases | 0 failures | 0 of 309 checks | | | met |
| Outputs unknown after reset | 0 | 0 of 63 samples | | | met |
| Trim logic flow: violations, setup and hold slack at slow and fast | 0, 0 ns, 0 ns | 0, 793.7 ns, 0.120 ns | | | met |

| Project row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Untrimmed full scale at trim code 14 | 390.4 to 416.8 uA | 400.7 uA | ff_hot | met (400.7 to 402.3) |
| Model's own full scale at trim code 14 | 390.4 to 416.8 uA | 400.8 uA | ff_hot | met (400.8 to 402.4) |
| Largest write-level difference, model against transistors | 0.5 LSB or less | 0.094 LSB | ff_hot | met |
| Comparator offset, 3 sigma of 10 samples | 10 mV or less | 7.6 mV | tt | met |
| Trim DAC DNL, half leg included | +0.2 to -0.5 step | +0.021, -0.025 step | ss_cold | met |
| Trim DAC headroom, code 31, reference 15% low | 0 mV or more | 60.4 mV | ss_cold | met |
| Trim DAC with ir held at 1.291 V, code 31 and half, reference 15% high | 0 mV or more | 63.4 mV | ff_hot | met |
| Trim DAC with ir held at 1.35 V, code 31 and half, reference 15% high | 0 mV or more | 46.5 mV | ss_cold | met |
| Settling 0 to 127 | 500 ns or less | 335.4 ns | ss_cold | met (276.9 to 335.4) |
| Settling 127 to 0 | 500 ns or less | 224.2 ns | ff_hot | met (215.9 to 224.2) |
| Settling 24 to 12 | 500 ns or less | 133.3 ns | ss_cold | met (116.5 to 133.3) |
| Array full scale over 127/64 I_R | 0.997 to 1.003 | 0.989 | ff_hot | missed, pending |
| Array DNL, array alone | -0.5 LSB or more | -0.106 LSB | ff_hot | met |
| Ladder leg and cascode VDS - VDSAT (schematic ladder and cascodes) | 0 mV or more | 148 mV, 162 mV | ff_hot, ss_cold | met |
| Ladder unit pair sigma, 20 samples | 0.43% or less | 0.386% | tt | met |
| Output stage gain at 20.2 uA in, output at 0.9 V, `wr_en` high (extracted stage) | 19.96 to 20.04 | 20.017 | ff_hot | met (20.012 to 20.017) |
| Output stage resistance at 400 uA (extracted stage) | 0.45 MOhm or more | 10.25 MOhm | ss_cold | met (10.25 to 12.90) |
| Output stage settling, 24 to 12 and from idle (extracted stage) | 500 ns or less | 141 ns, 343 ns | ss_cold | met |
| Mirror headroom and VDS - VDSAT at 400 uA, output at 1.8 V (schematic mirror) | 1.1 V or less, 0 mV or more | 1.022 V, 184.7 mV | ff_hot, ss_cold | met |
| Phase margin of the mirror's input loop at code 127 and code 0 (schematic mirror) | 60 degrees or more | 69.9, 83.8 degrees | ff_hot, ss_cold | met (69.9 to 72.8, 83.8 to 86.1), one unity crossing each |
| Output at code 0, every corner and 20 mismatch samples | above 0 uA | 0.182 uA | ss_cold | met (0.182 to 0.242; 0.182 to 0.249 over the samples) |
| Largest thin-oxide voltage, bias, comparator and core with vddio first | 1.98 V or less | 1.98 V | ff_hot | met |
| Largest thin-oxide voltage over the write sequence | 1.98 V or less | 1.995 V | ff_hot | missed, pending |
| Largest thin-oxide voltage over the trim search | 1.98 V or less | 2.015 V | ff_hot | missed, pending |
| Largest thin-oxide voltage over the fast write pulses, SET and RESET cell | 1.98 V or less | 1.996 V, 2.004 V | ff_hot | missed, pending |
| Bias start-up from vddio, and trim DAC reference from vdd, to 1% | 5 us, 20 us or less | 1.93 us, 13.3 us | ss_cold | met (1.86 to 1.93, 11.2 to 13.3) |
| Linearity sweep: drivers against the ideal gates, gmin steppings | 5 mV, 2 or less | 0.427 mV, 2 | ff_hot, every corner | met (1 or 2 over the trim codes and the 20 samples) |

| Fast write row | Limit | Worst | Where | Range | Status |
|---|---|---|---|---|---|
| Cell current 10% to 90% after `wr_en` rises | 15 ns or less | 12.37 ns | ff_hot | 11.72 to 12.37 | met |
| Cell current 90% to 10% after `wr_en` falls | 5 ns or less | 0.31 ns | ff_hot | 0.25 to 0.31 | met |
| Delay from `wr_en` rising, 50% to 50% | 10 ns or less | 7.14 ns | ss_cold | 6.49 to 7.14 | met |
| Delay from `wr_en` falling, 50% to 50% | 10 ns or less | 5.46 ns | ss_cold | 3.28 to 5.46 | met |
| Cell current 40 ns into a 50 ns pulse against DC, 2.2 kOhm | 1 LSB or less | 0.083 LSB | ss_cold | 0.072 to 0.083 | met |
| Cell current 40 ns into a pulse at code 127 into 4.5 kOhm and 2 pF, against an ideal source into 4.5 kOhm and 2.3 pF (project row) | -1 to 1 LSB | -0.865 LSB | ss_cold | -0.865 to -0.674 | met |
| Current left with `wr_en` low | 1 LSB or less | 0.53 LSB | ff_hot | 0.41 to 0.53 | met |
| Bit line of a RESET cell back below 0.1 V | 10 ns or less | 5.84 ns | ss_cold | 3.67 to 5.84 | met |
| SET staircase levels missed with `wr_en` high | 0 | 0 of 8 | every corner | | met |
| Clamp on, code 127 into 2.2 kOhm | 1 LSB or less | 0.53 LSB | ff_hot | 0.41 to 0.53 | met |
| Clamp leakage, output at 1.8 V, bounded by the stage's pin current | 0.1 LSB or less | 0.0068 LSB | ff_hot | | met |
| Capacitance the clamp adds to `iout`, drawn stage less the mirror's schematic | 0.3 pF or less | 0.261 pF | ss_cold | 0.239 to 0.261 | met |
| Cell current while vddio and then vdd ramp, `wr_en` low | 1 LSB or less | 0.53 LSB | ff_hot | 0.41 to 0.53 | met |
| Largest thin-oxide voltage of the clamp during the ramp | 1.98 V or less | 1.98 V | ff_hot | | met |
| Model pulse edges and delays against the transistors | 2 ns or less | 1.04 ns | ss_cold | 0.81 to 1.04 | met |
| Model plateau against the transistors | 0.5 LSB or less | 0.059 LSB | ff_hot | 0.024 to 0.059 | met |

The thin-oxide misses are switching overshoot at logic edges for under 1 ns, on the switch gates, the comparator's output and the kit's own buffers, and three attempts on them are recorded in the design notes. The linearity sweep steps at its first point, which starts from no solution, and at its second, which starts its devices from a state slot of ngspice that no point has written yet; the deck's integration order of 1, which a DC solution does not use, leaves that one slot where the default order left two (design notes, Linearity sweep and gmin stepping). The 20 mismatch samples of the linearity sweep are other draws than before the output stage's rework, since new and renumbered devices take their own draws from the same seeded stream. The trim search chose codes 30, 14 and 1 at tt for the reference 15% low, nominal and 15% high. The drawn array's own configuration, `signoff/kolstep_array.toml`, passes DRC, LVS, extraction, its DNL row (-0.057, -0.098 and -0.106 LSB at tt, ss_cold and ff_hot) and its moment rows, and its planted layout fault is caught. The drawn output stage's configuration, `signoff/kolstep_output.toml`, passes DRC, LVS, extraction, its gain row (20.012 to 20.017), its moment, unit-count and clamp-path rows, and its planted layout fault is caught. The six planted faults of the three configurations are all caught. CI on that clone took 510 s on 8 cores and 49.0 CPU minutes against its bounds of 30 minutes and 150 CPU minutes; `.ci/run` prints each configuration's share: 469 s and 47.9 CPU minutes for `signoff/kolstep.toml`, 6 s and 0.3 for the array's configuration, 10 s and 0.4 for the output stage's. A repeat on a later commit that changed only documents and plots gave the same figures in 591 s and 58.1 CPU minutes. The crossing corners and the threshold gradient run outside CI, and their figures are in `doc/design_notes.md`; the fast write pulses were run at ss, 105 C, 1.62 V and 3.0 V on the reworked stage (design notes, Drawn output stage), the other crossings with the output stage from its schematic.

Rows that are not met are listed with their best figures and causes in `signoff/pending`, which CI prints. The verdict of `signoff/kolstep.toml` is therefore SIGNOFF OPEN, not a sign-off.

## Use

The project needs the `signoff` command installed on the machine, with ngspice 45 (with d_cosim, Icarus co-simulation and OSDI), Icarus Verilog, Magic, OpenVAF, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`. The Python packages (numpy, pytest, gdstk and matplotlib) are installed by `make` into a virtual environment under `build/venv`, whichever `python3` comes first on the path, and every target runs from it. Only a run whose last line reads SIGNOFF PASS is signed off.

| Command | Does |
|---|---|
| `make write` | the main job: the write sequence through the code into a phase-change cell at tt, then the fast write mode's pulses (`reset_pulse`) into a SET and a RESET cell, drawn in `build/plots/reset_pulse_tt.png` |
| `make test` | the measurement tests (pytest) |
| `make loops` | the loop gain and phase margin of the linear loops and the states of the latches at three corners, in `build/reports/loops.md` |
| `make` | the gm/ID tables under `build/tables`, the compiled SAR for co-simulation, the compiled Verilog-A model `build/va/kolstep.osdi` and the array's GDS |
| `make layout` | `build/gds/kolstep_array.gds` and `build/gds/kolstep_output.gds` from `layout/kolstep_array.py` and `layout/kolstep_output.py` |
| `make output-png`, `make array-png` | the PNGs of the two drawings under `doc/` |
| `make area` | the area table by block, drawn and estimated |
| `signoff run signoff/kolstep_array.toml` | DRC, LVS and extraction of the drawn array, its DNL, its placement moment and the layout fault |
| `signoff run signoff/kolstep_output.toml` | DRC, LVS and extraction of the drawn output stage, its gain, its placement moment, the series resistance of the clamp path and the layout fault |
| `make array-png` | `doc/kolstep_array.png` from the GDS |
| `make crossings` | each block's shortest bench at the crossing corners of `signoff/crossings/kolstep_crossings.toml`, collected in `build/reports/crossings.md` |
| `make array-gradient` | the array's DNL under a threshold gradient laid over the drawn positions |
| `make model-plots` | the model's SET and RESET sequences (`doc/kolstep_model.png`) and its linearity at trim codes 0, 7, 14, 21 and 31 at the three corners (`build/reports/model_records.md`) |
| `make flow`, `make trim-logic`, `make trim-reset` | the trim logic's OpenROAD flow under `build/flow`, its bench around the model and its reset test |
| `make plots` | the datasheet's plots in `doc/` from fresh runs under `build/plots`, whose figures are listed in `build/plots/figures.md` |
| `signoff run signoff/kolstep.toml` | the whole sign-off of the macro |
| `bash .ci/run` | what CI runs: packages, the tests, the build, every configuration's sign-off, the pending list, and each configuration's wall and CPU time with the whole run's; `make write` is left out, since its two simulations are the sign-off's own runs of `write` and `reset_pulse` at tt |

Sizes cite points of the gm/ID tables that `scripts/gmid_tables.py` writes from the kit's models at the three corners (`scripts/gmid_lookup.py` reads a point). The driver delay tables come from `make tables-drivers`. `make trim-headroom`, `make cascode-op`, `make comparator-op` and `make mirror-room` write the slow-corner operating points to `build/reports`.

## Benches

| Bench | Deck | Prints |
|---|---|---|
| `linearity` | `benches/linearity.sp`, DC sweep of the 128 codes into 2.2 kOhm in Gray order, the core's blocks wired as in `kolstep_core` with the array's switch gates driven by ideal copies of the code while the drivers run on the same codes | `dnl_min_lsb`, `inl_max_lsb` (endpoint), `codes_checked`, `drive_error_mv`, `gmin_steppings` |
| `trim` | `benches/trim.sp`, the whole macro with the SAR co-simulated, iout into 3.0 kOhm | `fs_ua` after the search, `code`, `fs_untrimmed_ua` |
| `compliance` | `benches/compliance.sp`, code 127, output swept 0 to 1.8 V | `fs_change_pct` |
| `settling` | `benches/settling.sp`, steps 0 to 127, 127 to 0, 63 to 64 and 24 to 12 into 2.2 kOhm and 2 pF | `settle_ns` and the large steps |
| `power` | `benches/power.sp`, code 127 into 2.2 kOhm | `total_mw` |
| `write` | `benches/write.sp`, RESET then SET staircase into `pcm_cell` through the code alone | `levels_missed`, `levels_checked`, `reset_fall_ns` |
| `reset_pulse` | `benches/reset_pulse.sp`, the fast write mode into `pcm_cell`: a pulse at code 127, a stepped RESET of 50 ns pulses at 96, 112 and 127, a preset down to 12 and a pulse there, and a SET staircase ending with `wr_en` falling; `reset_cell=1` runs a pulse into a RESET cell, and `cell_ohm=4500` one pulse at code 127 into 4.5 kOhm and 2 pF, the compliance edge, against an ideal source of the run's own DC current into 4.5 kOhm and 2.3 pF | rise, fall and both delays of the current in the cell's resistor, its error 40 ns into each pulse, the current left with `wr_en` low, `bitline_low_ns`, `edge_error_lsb` |
| `clamp` | `benches/clamp.sp`, code 127 with `wr_en` low into 2.2 kOhm, and the output stage at its pins with `wr_en` high and no input current, beside the mirror's schematic | `off_lsb`, `leak_lsb`, `cap_pf`, `stage_cap_pf` |
| `clamp_ramp` | `benches/clamp_ramp.sp`, vddio and then vdd ramped with `wr_en` low | `ramp_max_lsb`, `ramp_thin_vmax_v` |
| `model` | `kolstep/model.py`, block runs at the corner, the fit of the 21 parameters of `va/kolstep.va` (the clamp's conductance, time constants, release charge and the pin capacitance among them), then the model and the chain at full scale, over the write sequence and over two pulses | `fs_error_pct`, `fs_model_ua`, `write_diff_lsb`, `pulse_edge_diff_ns`, `pulse_plateau_diff_lsb` |
| `trim_logic` | `kolstep/trim_logic.py`, the SAR in d_cosim around the model, 45 cases with expected codes from the model's currents | `failures`, `checks_run` |
| `trim_reset` | `tests/trim_reset_tb.sv` in Icarus, outputs sampled under reset with the other inputs unknown | `unknown_outputs`, `outputs_sampled` |
| `trim_flow` | `scripts/trim_flow.py`, the kit's OpenROAD flow from `flow/config.mk` and `flow/constraint.sdc` | `drc_violations`, `setup_slack_ns`, `hold_slack_ns` |

Block benches (`trim_dac`, `trim_dac_compliance`, `bias_op`, `array_dc`, `array_margins`, `unit_pair`, `drivers`, `mirror`, `mirror_margins`, `mirror_loop`, `comparator`) and `thin_ramp` carry the project's own rows from the budgets. `mirror_loop` breaks the mirror's input loop at the input unit's gate on the schematic and reads its phase margin and unity crossings at code 0 and at code 127. `array_dc` reads the array only at its pins and at the named nets `op` and `om`, so it runs on the extraction, and `array_margins` includes the ladder and cascode cells directly to read their VDS - VDSAT on the schematic. In the same way `mirror` takes the gain, output resistance, gate capacitance and settling at the pins of `kolstep_output` with `wr_en` high, and `mirror_margins` includes `kolstep_mirror.spice` directly for the VDS - VDSAT and headroom of the mirror's devices on the schematic. The clamp's leakage is the fall of the stage's pin current from 0 V to 1.8 V with no input current, which bounds it from above, and the capacitance that the clamp adds is the stage's pin capacitance less that of the mirror's schematic, which counts the drawn wiring of `iout` to the clamp. The measurements are in `kolstep/measure.py`, with the posts in `kolstep/posts.py`. `settle_ns` runs from the 50% point of the code edge to the last instant at which the current lies more than 1 LSB from the DC current of the new code, and reads 0 when the current never leaves that band. One LSB is the run's own (I(127) - I(0)) / 127. Every post fails on a short, missing or garbled record. The test inputs in `tests/cases` are written by `tests/cases/make_cases.py`.

The bench cell `pcm_cell` (`benches/pcm_cell.spice`) is 2.2 kOhm when SET and 1 MOhm when RESET, with 2 pF of bit line. RESET pulses are applied to a SET cell.

Six planted faults are applied to copies by signoff. The two circuit faults patch blocks that stay schematic in every bench, since a patch to a drawn block's schematic is not simulated. `tests/faults/trim_bit_swap.patch` swaps the gate drives of the bit 3 switch pair in the trim DAC and must fail `trim_dac_dnl_low`. `tests/faults/trim_reference_short.patch` removes two of the 46 reference-side units of the trim DAC, which the model bench's fit carries into the model, and must fail the model's own full-scale row. `tests/faults/rounding_slip.patch` inverts the rounding trial of the SAR and must fail `trim_logic`. Three faults patch the layout scripts and are rebuilt with `make layout`: `tests/faults/leg6_off_centre.patch` places leg 6 three columns from the input diode and must fail the array's moment row, `tests/faults/input_unit_corner.patch` moves the mirror's input unit to a corner of its array and must fail the output stage's moment row, and `tests/faults/clamp_tenth.patch` draws the clamp with 2 of its 24 fingers and must fail the clamp's off-current row.

The design review is kept in `doc/design_review.rst`, and the failures met during the design in `doc/design_notes.md`. The datasheet is `doc/datasheet.md`, and the tester's trim procedure is `doc/trim_procedure.md`.
