# kolstep

kolstep is a trimmed 7-bit current-steering write driver for the phase-change memory bank of an embedded non-volatile memory on SKY130. It sources 0 to 400 uA into a bit line in steps of 3.15 uA, so that the memory controller can shape stepped RESET pulses and staircase-down SET pulses. It is delivered as a hard macro with its production trim, a 5-bit successive-approximation search against an on-chip comparator.

The current division is a W-2W ladder of identical nfet_01v8 units (Gupta, Saxena, Campbell and Baker, "W-2W Current Steering DAC for Programming Phase Change Memory", sections II and III). Every leg, the termination included, has its own differential switch pair, so the two last legs see identical switches. Thick-oxide NMOS cascodes lift the steered current into the 3.3 V domain, where a cascoded PMOS mirror with a gain of 20 drives the bit line.

```
iref ─► bias ─► trim DAC ─► W-2W ladder ─► NMOS cascodes ─► PMOS mirror x20 ─► iout ─► bit line
          │        ▲ t[4:0], half   ▲ code[6:0]   │ om to vdd                  │
          │        │                │                                           ▼
          │     trim SAR ◄──── comparator ◄──── vtrim (tester)            iout (pin)
          └──── bias for cascodes, mirror and comparator
```

## Blocks

| Block | Cell | File | Supply |
|---|---|---|---|
| Wide-swing cascode bias generator | `kolstep_bias` | `spice/kolstep_bias.spice` | vddio |
| 5-bit trim DAC with a half-step leg, cascoded pfet_01v8_lvt | `kolstep_trim` | `spice/kolstep_trim.spice` | vdd |
| W-2W ladder with switch pairs | `kolstep_ladder` | `spice/kolstep_ladder.spice` | vdd |
| NMOS cascodes and their bias | `kolstep_cascode` | `spice/kolstep_cascode.spice` | vddio |
| Unit array (ladder and cascodes) | `kolstep_array` | `spice/kolstep_array.spice` | vdd, vddio |
| Switch drivers | `kolstep_drivers` | `spice/kolstep_drivers.spice` | vdd |
| Cascoded PMOS output mirror, gain 20 | `kolstep_mirror` | `spice/kolstep_mirror.spice` | vddio |
| Two-stage trim comparator with down-shifter | `kolstep_comparator` | `spice/kolstep_comparator.spice` | vddio, vdd |
| Analog core (wiring) | `kolstep_core` | `spice/kolstep_core.spice` | |
| Trim SAR | `kolstep_trim_sar` | `rtl/kolstep_trim_sar.sv` | vdd |
| Macro (core and SAR) | `kolstep` | `spice/kolstep.spice` | |

The SAR runs in the macro netlist as an Icarus co-simulation of the RTL (`rtl/kolstep_trim_sar_cosim.sv` gives it the single input and output vectors that ngspice needs), with kit standard cells on its outputs.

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
| `clk` | input | vdd | trim clock, 1 MHz |
| `rst_n` | input | vdd | asynchronous reset, active low, sets the trim register to 14 |
| `trim_start` | input | vdd | starts the search on the next rising edge of `clk` |
| `trim_load`, `trim_in[4:0]` | input | vdd | loads `trim_in` into the trim register on a rising edge of `clk`, so `clk` must run during a load |
| `trim_code[4:0]` | output | vdd | trim register |
| `trim_done` | output | vdd | asserted when the search has finished |

## Trim search

The tester holds `code` at 127, loads `iout` with a 3.0 kOhm precision resistor, sets `vtrim` to 1.20 V and pulses `trim_start`. The SAR tries the five trim bits from the most significant down and clears a bit when the comparator reports `iout` above `vtrim`. A sixth trial turns on the half-step leg, and the code is incremented (saturating at 31) when `iout` is still below `vtrim`, so the search rounds to the nearest code. Each trial lasts two clock periods, and `trim_done` rises twelve periods after the start. The result is read from `trim_code` and is later restored through `trim_load`.

## Results

The figures below are from `signoff run signoff/kolstep.toml` on the schematic netlists with estimated wire loads (the sign-off of `.ci/run` on a clean clone of commit 1203784, which holds the circuits as they stand). The array is not drawn yet, so no figure comes from an extracted layout. Corners are tt (1.8 V, 3.3 V, 27 C), ss_cold (1.62 V, 3.0 V, -40 C) and ff_hot (1.98 V, 3.6 V, 105 C), and mismatch runs use fixed seeds at tt.

| Row | Limit | Worst | Where | Range | Status |
|---|---|---|---|---|---|
| DNL, every corner | -0.9 LSB or more | -0.102 LSB | ff_hot | -0.102 to -0.055 | met |
| DNL, 20 mismatch samples | -0.9 LSB or more | -0.263 LSB | tt sample 19 | -0.263 to -0.042 | met |
| INL (endpoint), trim codes 0, 14 and 31 | 1.0 LSB or less | 0.499 LSB | tt, trim 0 | 0.254 to 0.499 | met |
| INL, 20 mismatch samples (stretch) | 0.5 LSB or less | 0.757 LSB | tt sample 19 | 0.341 to 0.757 | missed, stretch |
| Full scale after the trim search, reference 0.85, 1.0 and 1.15 | 392 to 408 uA | 397.5 uA | tt, 1.15 | 397.5 to 401.7 | met |
| Full scale after the trim search, 10 mismatch samples at each reference | 392 to 408 uA | 402.5 uA | tt, 0.85, sample 1 | 398.1 to 402.5 | met |
| Full-scale change, output 0 to 1.8 V, vddio 3.0 V | 1% or less | 0.169% | ss_cold | | met |
| Settling 63 to 64 into 2.2 kOhm and 2 pF | 300 ns or less (150 ns stretch) | 62.4 ns | ff_hot | 1.2 to 62.4 | met |
| Total power at code 127 | 3 mW or less | 1.674 mW | tt | | met |
| Write levels missed, typical | 0 | 0 of 9 | tt | | met |
| Write levels missed, every corner | 0 | 0 of 9 | every corner | worst level 0.60 LSB off (ff_hot) | met |
| Model, trim logic bench, reset test, flow | | | | | not built yet |

| Project row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Untrimmed full scale at trim code 14 | 390.4 to 416.8 uA | 400.5 uA | ff_hot | met (400.5 to 402.5) |
| Comparator offset, 3 sigma of 10 samples | 10 mV or less | 7.6 mV | tt | met |
| Trim DAC DNL, half leg included | +0.2 to -0.5 step | +0.020, -0.023 step | ss_cold | met |
| Trim DAC headroom, code 31, reference 15% low | 0 mV or more | 73.3 mV | ss_cold | met |
| Settling 0 to 127 | 500 ns or less | 467 ns | ff_hot | met |
| Settling 127 to 0 | 500 ns or less | 1024 ns | ff_hot | missed, pending |
| Settling 24 to 12 | 500 ns or less | 405 ns | ff_hot | met |
| Array full scale over 127/64 I_R | 0.997 to 1.003 | 0.989 | ff_hot | missed, pending |
| Ladder unit pair sigma, 20 samples | 0.43% or less | 0.386% | tt | met |
| Largest thin-oxide voltage, bias and comparator, vddio first | 1.98 V or less | 1.98 V | ff_hot | met |

The trim search chose codes 30, 14 and 1 at tt for the reference 15% low, nominal and 15% high. One trim run, 19.5 us of transient with the SAR co-simulated, takes about 27 s of CPU. The whole CI run took 18.5 minutes on 8 cores.

Rows that are not met, and parts of the specification that are not built yet, are listed with their best figures in `signoff/pending`, which CI prints. The verdict is therefore SIGNOFF OPEN, not a sign-off.

## Use

The project needs the `signoff` command installed on the machine, with ngspice 45 (with d_cosim and Icarus co-simulation), Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`. Python 3 needs numpy and pytest. Only a run whose last line reads SIGNOFF PASS is signed off.

| Command | Does |
|---|---|
| `make write` | the main job: the RESET pulse and staircase-down SET sequence into a phase-change cell at tt |
| `make test` | the measurement tests (pytest) |
| `make` | the gm/ID tables under `build/tables` and the compiled SAR for co-simulation |
| `signoff run signoff/kolstep.toml` | the whole sign-off, about 20 minutes on 8 cores |
| `bash .ci/run` | what CI runs: packages, build, tests, sign-off, and the pending list |

Sizes cite points of the gm/ID tables that `scripts/gmid_tables.py` writes from the kit's models at the three corners (`scripts/gmid_lookup.py` reads a point). The driver delay tables come from `make tables-drivers`. `make trim-headroom`, `make cascode-op` and `make comparator-op` write the slow-corner operating points to `build/reports`.

## Benches

| Bench | Deck | Prints |
|---|---|---|
| `linearity` | `benches/linearity.sp`, DC sweep of the 128 codes into 2.2 kOhm in Gray order | `dnl_min_lsb`, `inl_max_lsb` (endpoint), `codes_checked` |
| `trim` | `benches/trim.sp`, the whole macro with the SAR co-simulated, iout into 3.0 kOhm | `fs_ua` after the search, `code`, `fs_untrimmed_ua` |
| `compliance` | `benches/compliance.sp`, code 127, output swept 0 to 1.8 V | `fs_change_pct` |
| `settling` | `benches/settling.sp`, steps 0 to 127, 127 to 0, 63 to 64 and 24 to 12 into 2.2 kOhm and 2 pF | `settle_ns` and the large steps |
| `power` | `benches/power.sp`, code 127 into 2.2 kOhm | `total_mw` |
| `write` | `benches/write.sp`, RESET then SET staircase into `pcm_cell` | `levels_missed`, `levels_checked`, `reset_fall_ns` |

Block benches (`trim_dac`, `bias_op`, `array_dc`, `unit_pair`, `drivers`, `mirror`, `comparator`) carry the project's own rows from the budgets. The measurements are in `kolstep/measure.py`, with the posts in `kolstep/posts.py`. `settle_ns` runs from the 50% point of the code edge to the last instant at which the current lies more than 1 LSB from the DC current of the new code, and reads 0 when the current never leaves that band. One LSB is the run's own (I(127) - I(0)) / 127. Every post fails on a short, missing or garbled record. The test inputs in `tests/cases` are written by `tests/cases/make_cases.py`.

The bench cell `pcm_cell` (`benches/pcm_cell.spice`) is 2.2 kOhm when SET and 1 MOhm when RESET, with 2 pF of bit line. RESET pulses are applied to a SET cell.

The planted fault `tests/faults/swapped_leg.patch` swaps the switch pair of ladder leg 4 and must fail the array's DNL row.

The design review is kept in `doc/design_review.rst`, and the failures met during the design in `doc/design_notes.md`.
