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
     - The trim measures the sink itself, so the sink is sized for headroom only (w 20 um, l 4 um). Its
       gate rests on vbias and is driven to vdd only by a self-timed pulse after sel falls.
     - Column bench prints vbias_settle_us beside readout_us (exists). The planted fault that returns
       the gate from vdd at sel rise needs the model bench (not built yet).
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
     - Column bench prints code beside the DAC bench's nearest_code at the same corner (exists). The logic
       bench with a lagging comparator model, from both latch states, is not built yet.
   * - R4
     - The DAC spans only about 1.5 to 2.9 uA, so the 1, 4 and 8 uA sweep cannot run on the column.
     - Medium
     - Static bias_range[1:0] sets the vbias diode to 8, 4, 2 or 1 segments of the sink's unit, scaling the
       sink current by 1/2, 1, 2 and 4.
     - DAC bench prints range00_ua to range11_ua, the sink current at code 11 on each range, at every
       corner (exists). The model bench's sweep of the column at each range is not built yet.
   * - R5
     - A power-law follower cannot follow the readout trend from weak to moderate inversion (24 to 74% off).
     - High
     - The model's follower has the EKV form with the select device as a series resistance.
     - The model bench and the model's own tests (not built yet).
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
     - Column bench prints trim_error (exists). The logic bench with an open and a shorted pin is not built
       yet.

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
