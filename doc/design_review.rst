Design review
=============

The plan was reviewed before any circuit was drawn, against the specification and the locked limits, by working concrete cases through it at the worst corner. Each finding is listed below with the fix taken into the architecture and the bench or run that covers it. A second reading of the plan added rows 13 and 14, a review of the first landing and of the plan for the drawn array, the model and the logic added rows 15 to 21, a review after the specification stood, of the plan for the fast write mode and the drawn output stage, added rows 22 to 29, and a reading of the drawn output stage's waveforms at the corners and at the compliance edge added rows 30 and 31. Where the covering bench is not built yet, the row says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The untrimmed gain centred at 0.999 left a sample 2.3% low with the reference 15% low saturating at trim code 31 below 392 uA.
     - blocks ``fs_trimmed``
     - I_R = k 10.18 uA centres the gain at 1.009, with its spread budgeted at 0.7% over corners and 0.6% sigma.
     - ``trim`` at ``ref_scale`` 0.85 at every corner and sample, and the project row ``fs_untrimmed``.
   * - 2
     - With the reference 15% high the search ends near code 0, where a step is 1.25%, and a truncating search with a -10 mV offset lands at 391.3 uA.
     - blocks ``fs_trimmed``
     - A sixth trial with a half-step leg rounds the result to the nearest code, and the offset budget includes the systematic offset.
     - ``trim`` at ``ref_scale`` 1.15, the project row ``comparator_offset`` under mismatch. The ``trim_logic`` cases with the threshold 0.1 step above and below a code and a half code.
   * - 3
     - One clock period per trial leaves the comparator under 400 ns at small overdrive once the ladder and mirror gates have settled.
     - costs margin
     - Two clock periods per trial, and the ladder gate node at 5 pF or less.
     - ``trim`` at ``ss_cold`` and the project row ``comparator_resolve``.
   * - 4
     - A pfet_01v8 reference diode needs about 1.37 V at ss_cold and leaves no room to cascode the trim legs.
     - blocks ``fs_trimmed``
     - The trim DAC uses cascoded pfet_01v8_lvt units on vdd, and every copy of the reference is cascoded.
     - ``trim_dac`` at ss_cold, code 31, reference 15% low (project row ``trim_headroom``), and ``make crossings`` at five corners outside the locked ones, which widened the trim cascode bias and added the project row ``trim_dac_compliance_slow``.
   * - 5
     - The 63 to 64 step is 1 LSB plus the DNL, so a 1 LSB band is entered at once and ``settle_ns`` measures nothing.
     - rows measure nothing
     - ``settle_ns`` reads 0 when the output never leaves the band, the measurement fails on a short run, and the large steps get rows of their own.
     - ``tests/test_measure.py`` (a 0.5 LSB step reads 0, a 3 LSB step with tau 50 ns reads 54.9 ns, a cut waveform fails) and the project rows ``settle_0_127``, ``settle_127_0`` and ``settle_24_12``.
   * - 6
     - A mirror sized by area alone carries 5 to 9 pF on its gate, so the last SET levels miss by up to 2.6 LSB and the gate recovers slowly from code 0.
     - blocks ``write``
     - Mirror sigma 0.5% at a gate node of 5 pF or less, the code-0 gaps are not judged, and settling from idle is shown.
     - ``write`` at every corner with ``levels_checked`` 9, ``reset_fall_ns``, and the mirror rows ``mirror_settle_24_12`` and ``mirror_settle_idle``.
   * - 7
     - A bench that stops early, or a search that never starts, prints no missed level or a full scale at the reset code, and passes.
     - false passes
     - Every post counts what it checked and fails on a short run, and ``fs_ua`` is printed only after ``trim_done`` has risen twelve clock periods after the start.
     - ``tests/test_measure.py`` (cut and garbled inputs), and the project rows ``linearity_codes``, ``settling_edges``, ``write_levels_checked`` and ``compliance_points``.
   * - 8
     - A comparator on vddio with 1.8 V devices at its output puts up to 3.6 V on thin oxide, also while vddio is up before vdd.
     - oxide life
     - A down-shifter in which thin devices see only vdd nodes, and ``cmp`` low while vdd is absent.
     - The project rows ``comparator_thin_oxide``, ``bias_thin_oxide`` and ``thin_oxide_ramp``, and ``thin_oxide_write`` and ``thin_oxide_trim`` at ff_hot. The last two miss, because driver and comparator outputs overshoot the rails for under 1 ns at each edge.
   * - 9
     - Three sigma of a unit's current at 0.47% gives exactly 0.9 LSB of DNL at 63 to 64, so a 20-sample run fails with a chance of 6 to 62%.
     - blocks ``dnl_mismatch``
     - One unit's sigma is budgeted at 0.3%.
     - ``linearity`` over 20 samples and the project row ``unit_sigma``.
   * - 10
     - The per-run caps of the plan gave 28 minutes for the runs alone.
     - CI time
     - Ten trim samples, faults on short benches, and a trim run under 120 s.
     - One trim run was timed at tt before the other benches were written (see the design notes), and CI prints its own time.
   * - 11
     - ``op`` and ``om`` can't be held within 10 mV by plain cascodes across a current ratio of 127.
     - minor
     - The budget became an INL cost of 0.2 LSB or less.
     - ``linearity`` INL at tt and ``array_dc``.
   * - 12
     - The NMOS cascode gate needs about 1.49 V at ss_cold, and an NMOS comparator pair at 1.2 V leaves no tail headroom.
     - minor
     - Both budgets restated, and the comparator pair is PMOS.
     - ``make cascode-op`` and ``make comparator-op`` at ss_cold.
   * - 13
     - A trim step up to 1.5 nominal steps wide, allowed by a DNL budget of 0.5 step, lets the half leg round to a code a full step away. With the offset and settling errors the total reaches 2.1 to 2.2%.
     - blocks ``fs_trimmed``
     - The trim DAC's DNL is held to +0.2 step with the half leg included, so rounding costs half a step plus that DNL.
     - The project row ``trim_dac_dnl_high``.
   * - 14
     - A controller may stop ``clk`` in the field and pulse ``trim_load`` after reset, while the load is synchronous, so the register stays at 14.
     - wrong full scale
     - ``trim_load`` is sampled on the rising edge of ``clk``, and the controller must run ``clk`` during a load.
     - Stated in the port table of the README, and checked by the ``trim_logic`` case of ``trim_load`` after reset, with ``clk`` stopped and then on a rising edge.
   * - 15
     - Once the array is drawn, ``array_dc`` still probes the VDS and VDSAT of ladder legs and cascodes by device name. The extraction is flat and renumbered, so the run errors and every array row fails.
     - blocks the array rows
     - ``array_dc`` takes its figures from pin currents and the named nets ``op`` and ``om`` only. The VDS - VDSAT rows moved to ``array_margins``, which includes the ladder and cascode cells directly, so they stay schematic.
     - ``array_dc`` on the extracted array at every corner, and the project rows ``leg_headroom``, ``cascode_headroom`` and ``array_margin_devices`` on ``array_margins``.
   * - 16
     - The planted circuit fault patched the ladder's schematic. With the array's layout in use the unpatched extraction is simulated, so the fault passes or the run crashes.
     - no circuit fault left
     - The fault swaps the gate drives of the bit 3 switch pair in the trim DAC, a block that stays schematic in every bench.
     - The faults check on ``trim_dac_dnl_low``. At tt the lowest DNL is -32.6 steps with the fault and -0.02 steps without it.
   * - 17
     - A model fault that only lowers the output resistance moves full scale by 0.08%, which the model row at 0.5% can't catch.
     - model fault vacuous
     - The second circuit fault was an output mirror with 19 output units, caught by a project row on the model's own full scale at trim code 14 and the nominal reference (390.4 to 416.8 uA). With the output stage drawn, it moved to the trim DAC, which stays schematic: two of the 46 reference-side units removed.
     - The faults check on the project row ``model_fs_own``. With the mirror fault, in a copy at tt, the fitted gain was 18.97 and the model's full scale 380.8 uA. With the trim DAC fault, the faults check of ``signoff run signoff/kolstep.toml`` gave 419.0 to 420.5 uA over the three corners.
   * - 18
     - The kit's nfet_01v8 already sets ``delvto`` to its corner shift and mismatch draw. Overwriting it with a gradient term moves every unit by about 5% at ss_cold, and the gradient figure then judges the lost corner shift.
     - gradient figure wrong
     - Each device's ``delvto`` is read and altered to that value plus the gradient term, and the shift is taken against the same deck run without a gradient.
     - The gradient bench (``make array-gradient``) at ss_cold and ff_hot.
   * - 19
     - With leg 6 at the centre about 15 elements are single devices, so mirrored pairs can't be drawn without splitting units, and a gradient limit set to catch the layout fault would be fitted to the drawing.
     - layout rule can't be met
     - The placement rule is a zero first moment of the legs' binary weights about the input diode, in x and in y. A row computed from the drawn GDS holds that moment in LSB um, and moving leg 6 by d adds 64 d to it.
     - The moment row of the drawn array with the planted layout fault, and the gradient bench as a recorded ``make`` target.
   * - 20
     - The chain's transient benches integrated with the trapezoidal rule at a 0.5 ns step. At ff_hot the output alternated sample by sample by 1.5 uA peak to peak near 400 uA, and each write level was judged from one sample.
     - numerical ringing in figures
     - ``write``, ``settling`` and ``power`` integrate with gear at order 2. ``trim`` uses gear as well, since at ff_hot its comparator's output stage rang to 2.054 V on its 5 ns step, and ``compliance`` is a DC sweep.
     - The write levels at ff_hot before and after, in the design notes. The RESET level moved from -0.36 to -0.50 LSB and the sample-to-sample step fell from 1.5 uA to 0.02 uA.
   * - 21
     - The RESET pulse of the write sequence reaches full scale only after 405 to 467 ns of its 500 ns and falls from 90% to 10% in 211 to 261 ns, so a phase-change cell sees a slow quench.
     - not held by the specification
     - Deferred. A fast quench for RESET pulses is the first work once the specification stands.
     - ``write.reset_fall_ns``, printed at every corner (261 ns at ff_hot).
   * - 22
     - A clamp sized to exactly 17 Ohm of channel leaves 1.19 LSB in a 2.2 kOhm cell at ff_hot once its diffusion contacts and metal (about 4 Ohm) are counted, while a capacitance-only extraction reports 0.97 LSB and passes.
     - real miss passes
     - The channel is held to 13 Ohm at ss, 105 C with the gate at 3.0 V. It is 11.6 Ohm there (24 fingers of W 11, L 0.5). A row on the series resistance of contacts and metal read from the drawing, held to 4 Ohm, comes with the drawn output stage.
     - The project row ``clamp_off`` at every corner (0.41 to 0.53 LSB) and at the crossing corners (0.654 LSB at ss, 105 C, 1.62 V and 3.0 V). The project row ``clamp_series`` of ``signoff run signoff/kolstep_output.toml`` reads 2.963 Ohm of contacts and metal from the drawing, against 4 Ohm, and ``clamp_off`` runs on the extracted stage (0.41 to 0.53 LSB).
   * - 23
     - At ss, -40 C with vdd 1.62 V and vddio 3.6 V the level shifter's pull-down must overpower a cross-coupled PMOS about 1.4 times stronger than at ss_cold, so a shifter with less margin never flips and ``wr_en`` does nothing.
     - can block the mode
     - The shifter is sized at the split supply pairs. With PMOS W 0.42 and NMOS W 6 it trips at 1.09 V at the slow and cold pair and still flips with the NMOS at W 0.84.
     - ``make crossings`` with ``clamp`` and ``reset_pulse`` at the split supply pairs (ss, -40 C, 1.62 V with 3.6 V; ff, 105 C, 1.98 V with 3.0 V), recorded in the design notes.
   * - 24
     - A preset of 500 ns holds only for a rising code. Down to code 12 the mirror gate recovers in 545 to 710 ns, so a pulse 540 ns after such a preset starts below its level.
     - wrong rule in the datasheet
     - The datasheet gives the preset time by direction, and ``reset_pulse`` includes a preset from 127 down to 12 with a pulse there.
     - ``reset_pulse`` at every corner (the code 12 pulse is judged 40 ns in against its DC current) and the timing table of the datasheet.
   * - 25
     - The drawn array fills 0.151 of its box with small units, while the undrawn area is almost all trim DAC and bias units of L 20, so estimating it with the array's fill factor swings the macro's area by about three times.
     - wrong figure
     - Each undrawn device is estimated from the kit generator's footprint at its own W, L and finger count, times a routing overhead measured on the drawn cells.
     - ``make area`` and the area tables of the README and the datasheet: 186074 um2 for the analog core, of which 23533 um2 drawn, with the output stage as reworked (overheads 2.66, 2.32 and 2.40).
   * - 26
     - Once ``kolstep_output`` is the listed cell, the mirror bench and the model's mirror fit still instantiate ``kolstep_mirror`` and probe its devices by name, so every mirror row and ``model_fs`` fail.
     - blocks the mirror rows
     - As for the array: figures at the pins of ``kolstep_output`` with ``wr_en`` high, the VDS - VDSAT rows on a deck that includes ``kolstep_mirror.spice`` directly, and the model fit from ``kolstep_output``.
     - ``signoff run signoff/kolstep.toml`` with the output stage extracted: the mirror rows, ``model_fs`` and ``model_fs_own`` met at every corner, ``mirror_headroom`` and ``mirror_saturation`` on the schematic deck ``mirror_margins``, and ``output_gain`` of ``signoff run signoff/kolstep_output.toml`` (20.009 to 20.015) on the drawn cell alone.
   * - 27
     - Code 127 into a RESET cell puts the output at ``vddio``. When the next step finds a SET cell, the current peaks at 840 to 940 uA and stays above 110% of its level for 145 to 190 ns while the bit line discharges through the cell.
     - disturb after a RESET
     - The clamp pulls the bit line to 0 V at the end of every pulse, so the next operation starts from a discharged bit line.
     - ``reset_pulse`` into a RESET cell at every corner, with the project row ``pulse_bitline_low`` (1.7 to 2.2 ns to below 0.1 V, against 10 ns).
   * - 28
     - CI took 171 CPU minutes, half of it in linearity runs whose every point fell into gmin stepping. A later machine with 2 cores would take about 90 minutes against CI's limit, and each new bench adds to it.
     - CI may not land
     - The linearity sweep drives the array's switch gates with ideal copies of the code and carries an event-driven instance, so that each point starts from the last solution, and runs at an integration order of 1, so that only its second point starts from a state slot of ngspice that no point has written. The compliance, array and mirror sweeps carry the same instance. The long transient benches cap their internal step. ``.ci/run`` prints its CPU time and each configuration's.
     - The project rows ``linearity_gmin`` (2 steppings at every corner) and ``linearity_drive_error`` (0.427 mV at ff_hot) in ``signoff run signoff/kolstep.toml`` with the array and the output stage extracted, and the CPU time that ``.ci/run`` prints, quoted in the README: 510 s on 8 cores and 49.0 CPU minutes on a clean clone of commit 4ad4688.
   * - 29
     - Sized at ff_hot (about 2100 Ohm um, W near 170 um), the clamp has about 20 Ohm of channel at ss, 105 C with a 3.0 V gate, a corner that the ranges allow, and leaves 1.35 LSB in a 2.2 kOhm cell.
     - miss at a crossing
     - The channel is held to 13 Ohm at ss, 105 C and vddio 3.0 V, and the off-current row runs at that crossing.
     - ``make crossings`` with ``clamp`` at ss, 105 C, 1.62 V and 3.0 V (0.654 LSB against 1 LSB), recorded in the design notes.
   * - 30
     - At code 127 into a 4.5 kOhm cell (1.8 V, the compliance edge), the output swing kicks the output cascodes' gate ``imir`` by +160 mV through their overlap at tt, ``dout`` rises 125 mV and the output units, at 0.5 V source-drain with a VDSAT near 0.5 V, fall into triode until ``imir`` recovers. At the end of a 50 ns pulse the cell has 386.5 uA against the 398.3 uA of an ideal source, and at 2.2 kOhm the same tail leaves the 40 ns plateau near -1 LSB.
     - a RESET pulse short at the compliance edge
     - ``imir`` is fed 40 uA into a cascode bias diode of W 20 and L 8, so that the kick is 69 mV and the units keep 0.64 V source-drain at tt before the pulse, with no bypass capacitor, which slowed the recovery. A project row on the fast write bench judges code 127 into 4.5 kOhm and 2 pF 40 ns into the pulse against an ideal source of the run's own DC current into 4.5 kOhm and 2.3 pF.
     - ``pulse_compliance_edge`` in ``signoff run signoff/kolstep.toml`` (CI on a clean clone of commit 4ad4688) with the array and the output stage extracted: -0.715, -0.865 and -0.674 LSB at tt, ss_cold and ff_hot against 1 LSB, and the plateau at 2.2 kOhm 0.072 to 0.083 LSB. ``reset_pulse`` at ss, 105 C, 1.62 V and 3.0 V (``signoff sim`` of the crossings configuration) meets the plateau (0.149 LSB) and misses the compliance edge at -1.070 LSB, which stands in ``signoff/pending``.
   * - 31
     - ``clamp_capacitance`` was met on the schematics (0.228 pF) and read 0.390 to 0.408 pF on the first drawing of the output stage, 0.344 pF without the extraction's double count of the kick dummy's shared terminal. A row once met fails CI when missed.
     - a met row regressed
     - The stage is redrawn: the 20 output cascodes as one device with shared drain stripes contacted over their middle fifth, the clamp directly below them with shared drain stripes, ``iout`` on a met3 collector and a met4 riser over the shortest path to the pin, and the kick dummy replaced by a MIM capacitor, so that no device has ``iout`` on both source and drain.
     - ``clamp_capacitance`` in ``signoff run signoff/kolstep.toml`` (CI on a clean clone of commit 4ad4688) with the output stage extracted: 0.250, 0.261 and 0.239 pF at tt, ss_cold and ff_hot against 0.3 pF; ``signoff run signoff/kolstep_output.toml`` passes DRC, LVS and its rows on the same drawing, and the clamp fault and the input-unit fault are caught.
