Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases by hand, and nothing was simulated at review. Each
finding below was fixed in the plan. The last column says which bench or run covers the finding and
whether that bench exists yet.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A sink sized for copy matching (500 to 2000 um2) dumps its gate charge onto vbias at every row
       select, so the sink draws over 100 uA while the line should rise and readout grows past 1.2 us.
     - High
     - The trim measures the sink itself, so the sink is sized for headroom only (w 20 um, l 8 um). Its
       gate rests on vbias and is driven to vdd only by a self-timed pulse after sel falls.
     - Column bench prints vbias_settle_us beside readout_us. The rows model_readout_2ua (every corner)
       and model_readout_sweep judge the model against the transistor read. The planted fault gate_return,
       a one-shot that fires at sel rise so that the gate returns from vdd during the read, moves the
       model's error past 15% (30.7 to 42.0% over the corners, model bench, every block extracted, in
       the faults check of the CI run at dc80194).
   * - R2
     - With Idac = Iu (48 + code) the trim reaches -19% to +33% only, and a weak-inversion reference on
       rppd runs 23% low at slow_cold, so code 31 gives 1.906 uA.
     - High
     - Idac = Iu (32 + code), 2 uA at code 11, correcting -32% to +34%. The search measures the sink's own
       current through a cascode and a PMOS mirror, less half a step, so it rounds to the nearest code. The
       cascode holds the sink drain at 0.9 to 1.35 V, near the dark read level, because the sink's output
       conductance otherwise moves the read current by up to 4% from the trimmed value.
     - DAC bench prints untrimmed_ua and nearest_code at every corner, and rows bias_trimmed and
       bias_trimmed_mismatch on the column bench (exist).
   * - R3
     - With a 1.33 us pin time constant and a 10 us clock, the comparator is strobed on the edge that
       registers its result, so each decision lands one trial late. A 1.2 V strobe cannot clock a
       comparator on vdd.
     - High
     - Trial bit set on the rising edge of trim_clk, comparator strobed on the falling edge through a level
       shifter, decision registered on the next rising edge. trim_clk is 25 us. The trim path turns on one
       period before the MSB trial.
     - Column bench prints code beside the DAC bench's nearest_code at the same corner. The logic bench
       (command bench logic, row logic_bench) runs the search around a comparator model that lags
       test_sense by the pin's 1.25 us and decides 10 ns after its strobe, from both latch states, and the
       planted fault strobe_on_rising_edge (a strobe on the high phase of trim_clk) is caught by it.
   * - R4
     - The DAC spans only about 1.5 to 2.9 uA, so the 1, 4 and 8 uA sweep cannot run on the column.
     - Medium
     - Static bias_range[1:0] sets the vbias diode to 8, 4, 2 or 1 segments of the sink's unit, scaling the
       sink current by 1/2, 1, 2 and 4.
     - DAC bench prints range00_ua to range11_ua, the sink current at code 12 on each range, at every
       corner. The model bench prints the sink current on each range at the code nearest 2 uA, held
       within 5% of 1, 2, 4 and 8 uA by the own row range_scale, and runs the read at each range at
       typical.
   * - R5
     - A power-law follower cannot follow the readout trend from weak to moderate inversion (24 to 74% off).
     - High
     - The model's follower has the EKV form with the select device as a series resistance.
     - The model bench (rows model_readout_2ua and model_readout_sweep) and the model's own tests: the
       weak-inversion tail C UT / Ib (the follower's bulk is at ground, so n does not enter it), an EKV
       current at a known point, a line charged by a fixed current.
   * - R6
     - Soft-reset lag puts the previous frames into the delta-reset difference, so a staircase of single
       frames makes the incremental gain depend on frame order.
     - Medium
     - Gain and swing are taken on the last of three repeated frames of each exposure, and lag is printed on its
       own as the first-frame error after a step from dark to 200 mV.
     - Column bench prints gain, swing_v and lag_pct (exists).
   * - R7
     - At 3.6 V the sink gate at vdd through every idle gap, and static level-shifter and switch gates, hold
       3.6 V on hv oxide rated for 3.3 V.
     - Medium
     - The sink gate is at vdd only for its pulse. hv NMOS devices that hold the full supply are drawn at
       l of 0.6 um or more. The vdd-level clocks of the specification put vdd on the select and sampling
       gates, and the datasheet states that exposure. Still open: the level shifters' PMOS, the comparator's
       strobe inverter and shift-down PMOS, and the sink's gate switch and trim-path pull-off devices hold
       vdd across their oxide whenever they are idle, which is 3.6 V at fast_hot.
     - Column bench prints stress_vgs_v and stress_over_us_per_row for the clock-driven devices (select,
       sampling switches, sink gate) at every corner, and the startup bench prints stress_static_vgs_v and
       stress_static_over_us for the trim path's pull-off gates, which hold vdd whenever the trim is idle
       (both exist). The other static exposures listed are not printed.
   * - R8
     - Every row's runs take about 87 CPU minutes, 45 minutes on two cores.
     - Medium
     - The other rows' select loads are one device with m=255, exposures are concentrated near the knee, the
       DAC mismatch run is at one corner, and each bench's time is printed by CI.
     - The run times in the CI log (exists).
   * - R9
     - An open or shorted tester pin ends the search at code 0 or 31 with nothing to tell it from a real end
       of range.
     - Medium
     - trim_error rises when the search ends at 0 or 31 with its last decision on the wrong side.
     - Column bench prints trim_error. The logic bench runs the search with the pin open and shorted and
       expects trim_error to rise.

Second review
-------------

A second reading of the plan and the specification gave two cases. Both held against the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The supplies are independent, so vdd 3.6 V with vdd_core 1.08 V at ss and -20 C is allowed, and no
       listed corner pairs them. There a level shifter's input NMOS has little overdrive against the
       strongest PMOS, so a shifter can stick and leave a code, range, trim_mode or strobe wrong.
     - High
     - The level shifter is sized for that case with mismatch, and the case is a row of the project's own
       configuration.
     - Row level_shift_crossed_supplies: level shifter bench at slow_cold with vdd 3.6 V, 10 mismatch
       samples (exists).
   * - S2
     - A trimmed part powered up without a tester returns to the search register's reset code, because no
       code input exists, so the sink runs untrimmed.
     - High
     - Inputs code_in[4:0] and a static code_select drive the DAC from the stored code with no clock.
     - Row stored_code_bias: the column bench power-cycles with code_select high and the stored code on
       code_in, then reads the sink current with no trim clock (exists).

Review of the first circuit
---------------------------

The first circuit, working on the schematic at every corner, was read as netlists and as waveforms of a
sign-off run, and the trim search was run under Icarus against an ideal comparator. C1 to C6 were repaired
before the core was drawn. C7 to C9 are reported, and the datasheet will carry them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The search never strobes code 0 or 31, so trim_error rose for a good part whose nearest code is 0
       or 31, as for an open or shorted test pin.
     - High
     - After the last trial the search strobes once more at the end code when it is 0 or 31. At code 31 a
       spare DAC unit (check_high) moves the comparison half a step above code 31. trim_error rises only
       if that decision is still on the wrong side. The tester gives eight trim_clk periods.
     - ``make trim-ends``: the trim bench at typical with tester resistors of 348, 362, 171 and 168 kohm,
       which put the nearest code at 0, below 0, 31 and above 31 (outside CI). The logic bench keeps
       those cases in CI: nearest code 0 and 31 with trim_error low, one step beyond each with it high.
   * - C2
     - The sink current fell with the line level, and the trim was taken with the line held away from the
       read's level, so trim and read differed by up to 2.4%.
     - High
     - The sink is 8 um long (160 um2) for a higher output resistance, so the current moves by under 1%
       between the trim, with the line held by the cascode at 0.93 to 1.31 V, and the 200 mV read (column
       bench at the four corners, drawn core extracted, CI run at commit 489ea40).
     - Column bench prints bias_ua, bias_mid_ua, bias_bright_ua, trim_ua, trim_read_pct and the line level
       of each. Own rows bias_mid_read (every corner) and bias_mid_read_mismatch (10 samples at slow_cold)
       (exist).
   * - C3
     - Each buffer copied the untrimmed core current, about 10.2 uA at fast_hot against its 8 uA budget.
     - Medium
     - The buffers' reference is 0.425 uA and each source twelve reference units, 5.8 uA for each buffer at
       typical and 7.4 uA at fast_hot (column bench, drawn core extracted, CI run at commit 489ea40).
     - Column bench prints buffer_ua and bias_supply_ua from meters on the block's own supply pins. Own
       rows buffer_supply (at most 8 uA) and bias_supply (at most 6 uA) at every corner (exist).
   * - C4
     - The nearest code reached 0 in a fast_hot mismatch run, with no code left for a faster part.
     - High
     - Thirty fixed DAC units and nominal code 12: Idac = Iu (30 + code).
     - Own row trim_reach: dac bench, 30 samples at fast_hot and at slow_cold, nearest code 1 to 30. Own row
       bias_after_trim_mismatch: trim bench, 10 samples at fast_hot, the sink current in a dark read after
       the search (exist).
   * - C5
     - Nine hv PMOS at L 0.4 um (level shifter output, comparator strobe inverter, output inverters, latch
       pull-ups, shift-down) held up to vdd on their gate.
     - Medium
     - Every hv PMOS at L 0.5 um or more, widths scaled to keep W/L. Every hv NMOS is at 0.6 um or more.
     - Level shifter row level_shift_crossed_supplies and the trim bench, rerun (exist).
   * - C6
     - The noise bench's operating point came from ngspice's transient fallback, because the reset hold node
       floats while its switch is open.
     - Low
     - The noise deck adds a 1e12 ohm shunt on every node for a DC path, which moved its figures by under
       0.03% (noise bench, typical, schematic).
     - The noise bench runs with no fallback (exists).
   * - C7
     - The stored code drifts about 13% over temperature, because the reference is PTAT. The stored-code row
       reloads the code found at each corner's own temperature.
     - Reported
     - The datasheet says where the stored-code row's code comes from, and gives the readout with the
       27 C code at -20 and 70 C.
     - dac bench prints drift_cold_pct and drift_hot_pct. ``make model-records`` (outside CI) runs the
       transistor read and the model at -20, 27 and 70 C with the 27 C code held, and the datasheet gives
       the result.
   * - C8
     - Soft reset leaves a lag of 19 to 49% in the first frame after a step from dark to 200 mV.
     - Reported
     - The datasheet gives the lag with the 1 us reset time that produced it.
     - Column bench prints lag_pct (exists).
   * - C9
     - The README said the settling is set by the follower and not by the sink current. Near its final
       value the line settles with a tail constant near C n UT / Ib, so a higher current reads faster.
     - Reported
     - The datasheet states the trend that the model bench measures on the transistors and the reason for
       2 uA (power and swing, with the readout far inside its limit).
     - The model bench's sweep at 1, 2, 4 and 8 uA at typical (row model_readout_sweep).

Review of the drawn core
------------------------

The drawn core (pixel, sink, sampler) and the revised plan were read as netlists, layouts, plots and
documents, with a CI run on a fresh clone and a rerun of the read at 1, 2, 4 and 8 uA on the schematic. D3,
D5, D6, D8's macro row and D9 are covered by the drawn column macro and signoff/column.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The README opened with the IP and its results but no block diagram, so a reader of the README alone
       could not see the blocks or the signal path.
     - Low
     - The README opens with what the IP is, a short text block diagram and the results table.
     - The README's first screen (exists).
   * - D2
     - The line's rise kicks vbias, which relaxed with 126 ns on range 11, so the read at 8 uA (0.589 us)
       was slower than at 2 and 4 uA (0.454 and 0.448 us) on the schematic at typical, and the datasheet's
       linear read plot could not show the 0.25 mV criterion.
     - Medium
     - Unused vbias diode segments have their gates taken off vbias (D10). With the schematic bias the
       reads took 0.655, 0.428, 0.315 and 0.300 us at 1, 2, 4 and 8 uA (read deck, typical). On the folded,
       drawn bias they take 0.656, 0.431, 0.327 and 0.318 us (model bench, typical, every block
       extracted, E2). The datasheet's main curve is the settling error on a
       log axis with the 0.25 mV line, transistors and model.
     - Model bench prints gate_tau and the transistor and model readout on each range (row
       model_readout_sweep); doc/settling.png from ``make plots`` (exist).
   * - D3
     - The drawn cells have no common width and no shared line crosses them, so columns cannot be placed
       side by side.
     - Medium
     - The column macro, drawn by layout/column.py as a strip 80.0 by 292.5 um, with the shared lines on
       Metal5 crossing both side edges at one height each (datasheet, Column macro).
     - column_pair's DRC and LVS in signoff/column.toml (exist).
   * - D4
     - The bias with its 62 DAC units, the comparator and the level shifters were schematics, so the trim's
       monotonicity and accuracy were not shown on layout.
     - High
     - The three blocks are drawn with the matching of the plan's layout table, and every butcolumn row
       simulates all six analog blocks from their extracted layouts.
     - signoff/bias.toml, comparator.toml and level_shift.toml (DRC, LVS, their row), and butcolumn's
       trim_monotonic_mismatch and bias_trimmed_mismatch with every block extracted (exist).
   * - D5
     - The wiring loads between blocks (40 fF on vbias, 60 fF on test_sense) are estimates.
     - Low
     - benches/column_wiring.inc, which only the column bench includes, carries the wiring that the
       macro's flat extraction measures less the blocks' own (vbias 12.8, test_sense 76.3, col 42.1,
       out_signal 3.4 and out_reset 3.7 fF, signoff extract at 1f9c300), and the model bench's read and
       line decks carry vbias's and col's. readout_8ua_against_4ua still holds with them (0.969, model
       bench, typical).
     - signoff/column.toml's rows on the flat extraction (readout_time and bias_trimmed_flat), and the
       column bench with the measured loads (exist).
   * - D6
     - spice/column.sp holds the pixel, the other rows' loads, the bit line wire and the logic, so the IP's
       top cannot be compared with a layout.
     - Medium
     - spice/column.sp is now the analog macro (sink, sampler, bias, comparator and ten level shifters),
       and the pixel, the other rows, the bit line wire and the logic with its standard cells are in
       benches/column_fixture.inc. The macro is drawn as one cell against it.
     - LVS of the macro in signoff/column.toml (exists).
   * - D7
     - The macro's schematic and the single-cell benches did not include the leaves they instantiate, so a
       configuration listing one leaf had undefined subcircuits.
     - High
     - Every schematic includes the leaf files it instantiates and every bench the schematics it
       instantiates. The trim bench at typical gave the same code (12) and current (2.0206 uA) after the
       change.
     - Each new configuration runs its row (exists).
   * - D8
     - The comparator's locked row passes with a systematic offset up to about 17 mV, and in the macro's
       read the comparator and shifters are static, so a strobe line coupling into test_sense is seen by no
       row.
     - Medium
     - Own rows in the comparator's configuration from a short offset bench: systematic offset within 1 mV
       at every corner and a 30-sample sigma of at most 2 mV at typical. The trim bench runs on the
       macro's flat extraction, where strobe, the code lines and test_sense couple as drawn (strobe_hv to
       test_sense under 0.3 fF).
     - Rows offset_systematic and offset_mismatch in signoff/comparator.toml, and bias_trimmed_flat in
       signoff/column.toml (exist).
   * - D9
     - Each column's own lines (code, trim_mode, strobe, check_high, decision, test_sense) have no edge once
       macros abut.
     - Medium
     - These pins leave at the bottom edge beside the held outputs. The routed logic block is 78 um wide
       (the flow's die), so it sits below its macro within the macro's width.
     - column_pair's LVS with both columns' own pins in signoff/column.toml, and the planted fault
       code_line_to_edge, which it catches (exist).
   * - D10
     - The plan's rule for decoupling vbias was wrong. The error after the kick peaks at a capacitance of
       t gm, so a capacitor near 18 pF makes the read worse, and on range 11 seven of eight diode segments
       kept 280 um2 of gate on vbias.
     - Medium
     - The plan states the right rule. Each switched segment group has its own gate node, passed to vbias
       while the group is in use and pulled to vss otherwise. vbias relaxed with 38, 38, 40 and 47 ns on
       ranges 00 to 11 with the schematic bias (was 38, 63, 89 and 126 ns), and relaxes with 39.8, 39.8,
       44.7 and 53.1 ns on the folded, drawn bias (model bench, typical, every block extracted).
     - Model bench's readout at 8 uA with gate_tau on each range (exists).
   * - D11
     - Bit 0, the end-check unit and the half unit are single devices in the gate_p array, and a half unit
       drawn as two 6 um devices in series fails LVS.
     - Low
     - The half unit is one 12 um device over two slots with a mirrored 12 um dummy. Bit 0 sits one row
       pitch (1.5 um) above the array's centre and the end-check unit one pitch below it.
     - signoff/bias.toml's LVS and trim_monotonic_mismatch with the drawn bias (exist).

Review of the drawn blocks
--------------------------

The bias, the comparator and the level shifter as drawn were read as netlists, layout scripts, extracted
netlists and documents, with a CI run on a clean clone and a rerun of the read at 1, 2, 4 and 8 uA on all six
extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The model's line deck holds the photodiode through 1 Gohm against a 1e10 ohm shunt on every node,
       so its operating point puts pd 0.69 V below the read level (typical), and the model's capacitance and
       bootstrap tables are taken with the follower off its read bias.
     - Medium
     - Every segment's drain on vbias with its gate on vss when unused, no drain switches, and a
       pull-down on each open switch pair's middle, so every net of the bias has a DC path on every range.
       The deck holds pd through 1 MH, needs no shunt (the sampler's reset hold node gets 1 Tohm from the
       line), and stops when v(pd) is more than 1 mV from vg_read. Bootstrap 0.163 at typical.
     - The model bench's operating-point check and model_readout_sweep (exist).
   * - E2
     - The drawn bias puts 180 fF of wiring on vbias, 36.6 fF of it to gate_p and 32.2 fF to ihalf, so
       the read at 8 uA (0.389 us) is again slower than at 4 uA (0.363 us, typical).
     - Medium
     - vbias on two Metal4 spines between the array's columns and on the channel track nearest the switch
       rows, a vss track between it and ihalf, the array's gates on poly lines under a Metal1 plane tied
       to vdd, and the DAC's bit lines, which join vbias through the closed switches, spread apart: 32.8 fF
       of wiring on vbias, 0.34 fF to gate_p and 0.2 fF to ihalf. The reads took 0.3267 and 0.3180 us at 4
       and 8 uA (model bench, typical, every block extracted), 0.973, against 1.020 with the first fold.
       With the model's read deck holding its step fine only through the read and the macro's measured
       wiring on vbias and col they take 0.3310 and 0.3209 us, 0.969 (CI run at dc80194).
     - Row readout_8ua_against_4ua and model_readout_sweep (exist).
   * - E3
     - The kit's PCell library writes fixed-name files into the system temp directory, so two KLayout runs
       at once delete each other's files and signoff's side-by-side fault builds fail at random.
     - Medium
     - Every KLayout run of the Makefile (layout, kit rules, layout plots) takes a temp directory of its own
       under build/. The model bench measures each read's readout once, from its waveform, so a fault that
       reshapes the line is a missed row and no error. With gate_return the model's error at 2 uA is 52% at
       typical (model bench, every block extracted).
     - Both fault builds in CI, and ``make -j layout`` (exist).
   * - E4
     - The datasheet's list of devices that hold vdd across their oxide while idle misses the bias's
       pull-downs and range inverter, the comparator's reset switches, output inverters and latch, and the
       level shifter's output stage.
     - Low
     - Every device above 3.3 V across its oxide at 3.6 V, idle and reading, by block with its exposure,
       in the datasheet, from a fast_hot run of the column schematic on every bias range. The plan's own
       list is not edited here.
     - The datasheet's voltage-stress section (exists).
   * - E5
     - A clean clone's CI took 40.7 min on 8 cores and about 281 CPU-min, more than a 2-core machine
       finishes inside CI's 120 min.
     - High
     - The trim and offset benches cap their step only where they measure, the column bench reads two
       frames an exposure (three for the first, dark one) over nine exposures with its step held fine only
       while the line settles and ngspice's looser truncation error (trtol 7) in each row's one-shot and
       exposure, the comparator offset bench holds its step fine only around its strobes, the dac bench
       finds the 27 C code by bisection, and the dac and model decks go straight to gmin stepping. .ci/run
       prints its wall and CPU time, and the model bench's read deck holds its step fine only through the
       read. At dc80194, with the column macro's configuration, make test took 21.9 min and 136.5 CPU-min
       (157 at 5298016).
     - .ci/run on a clean clone (exists).
   * - E6
     - The drawn bias is 238.8 um wide, so a macro that stacks the blocks is 239 um wide, 34 pixel pitches.
     - Medium
     - The bias folded to 78.69 by 123.8 um (9,739 um2): xm2 in three rows with xm1 at their centre,
       the gate_p array in 7 columns by 17 rows with every group centred, the segments in one row with end
       dummies. signoff/bias.toml passes.
     - signoff's area figure and the macro's LEF check in signoff/column.toml (80 by 292.5 um) (exist).
   * - E7
     - ``make column`` on a fresh clone stops because the target does not build the layouts that its
       configuration lists.
     - Medium
     - The column, trim and trim-ends targets build the layouts, like every target that runs a
       configuration with layout keys.
     - ``make column`` on a fresh clone (exists).
