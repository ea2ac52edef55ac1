butcolumn datasheet
===================

butcolumn is the column readout of a 3T pixel array in IHP SG13G2, built on sg13_hv devices for a 2.7 to
3.6 V supply over -20 to 70 C, for battery-powered capsule and wearable imagers. One column holds the
selected pixel's bit line, a pulsed bit-line sink, a trimmed bias, a delta-reset sampling pair with PMOS
source-follower buffers into the column ADC, and the trim comparator and search. Its main figure is the row
readout time at 2.7 V.

Each read starts from a bit line that the column sink has pulled to ground after the previous row, so the
selected pixel's follower charges the line up to its final level with its own large-signal current. Near
that level the line settles with the follower's transconductance at the sink current. The sink runs at a
low, trimmed 2 uA for power and swing. An on-chip successive-approximation search trims the sink current
against a tester's resistor and reference, and the code is stored by the chip and applied at power-up.

Block diagram
-------------

.. code-block:: text

    sel rst                      vdd (2.7 to 3.6 V)                        vdd_core (1.2 V)
     |   |                                                                        |
    [pixel 3T]--+-- bit line: 2 pF wire + 255 off select devices                  |
                |                                                                 |
                +--[sink: w 20 um, l 8 um]<-- gate: vbias, or vdd for a pulse after sel falls
                |        +-- trim path: cascode --> PMOS mirror, less Iu/2 --> test_sense
                +--shs--[0.5 pF cap_cmim]--[PMOS follower]--> out_signal (1 pF ADC load)
                +--shr--[0.5 pF cap_cmim]--[PMOS follower]--> out_reset  (1 pF ADC load)

    [bias: weak-inversion beta multiplier on rppd + start-up]
           +--[5-bit DAC, Iu (30 + code), one spare unit for the end check]--[vbias diode, 8/4/2/1 segments]--> vbias
           +--> ibuf (buffers), ihalf (trim path)

    test_ref --[StrongARM comparator, PMOS input]<-- test_sense
                    | decision (vdd_core)      ^ strobe (vdd)
    trim_clk trim_start reset_n code_select code_in[4:0] --> [trim search, SystemVerilog]
                    | code[4:0], trim_mode, strobe, check_high --> level shifters --> DAC, trim path
                    +--> code[4:0], trim_error
    bias_range[1:0] --> level shifters --> vbias diode segments

.. list-table:: Blocks
   :header-rows: 1
   :widths: 16 20 64

   * - Block
     - Source
     - Function
   * - pixel
     - spice/pixel.sp, drawn
     - 3T soft-reset pixel: reset device, follower (w 6 um, l 0.6 um) and select device
   * - sink
     - spice/sink.sp, drawn
     - one long-L NMOS sink (w 20 um, l 8 um) with its gate switch and a one-shot that drives the gate to
       vdd for about 0.3 us after sel falls, and the trim path (cascode, PMOS mirror to test_sense, less
       half a DAC unit)
   * - bias
     - spice/bias.sp
     - weak-inversion beta multiplier on rppd with start-up, the 5-bit DAC Iu (30 + code) with a spare unit,
       the vbias diode in 8, 4, 2 and 1 segments for bias_range, and the buffer and half-step references
   * - sampler
     - spice/sampler.sp, drawn
     - two 0.5 pF cap_cmim sample capacitors in common centroid, each with a PMOS source-follower buffer
       into the 1 pF ADC load
   * - comparator
     - spice/comparator.sp
     - StrongARM comparator with PMOS inputs, a NAND latch that holds the decision, and a shift down to
       vdd_core
   * - level_shift
     - spice/level_shift.sp
     - vdd_core to vdd level shifter, one for each logic output that drives an analog block
   * - trim search
     - rtl/trim_search.sv
     - successive-approximation search with an end check, in 1.2 V standard cells

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 54

   * - Port
     - Direction
     - Domain
     - Function
   * - vdd, vss
     - supply
     - 2.7 to 3.6 V
     - analog supply and ground
   * - vdd_bias, vdd_buffer
     - supply
     - vdd
     - supply of the bias block and of the two buffers, tied to vdd at the chip's pads
   * - vss_sink
     - supply
     - vss
     - return of the sink device alone, tied to vss at the chip's pads
   * - vdd_core
     - supply
     - 1.2 V +-10%
     - trim logic and the low side of the level shifters
   * - pd
     - analog
     -
     - photodiode node of the pixel (the photodiode itself is in the benches, 20 fF)
   * - sel
     - in
     - vdd
     - row select, high for the whole read of a row
   * - rst
     - in
     - vdd
     - pixel soft reset, pulsed inside the read
   * - shs, shr
     - in
     - vdd
     - sample signal and sample reset (high tracks, the falling edge holds)
   * - test_sense
     - out
     - analog
     - the sink's current less Iu/2 during the trim, into the tester's 250 kohm
   * - test_ref
     - in
     - analog
     - the tester's 0.5 V reference
   * - trim_clk, trim_start, reset_n
     - in
     - vdd_core
     - trim clock (25 us), search start, asynchronous logic reset (low resets)
   * - code_select, code_in[4:0]
     - in
     - vdd_core
     - static inputs: code_select high drives the DAC from code_in, the stored code, with no clock
   * - bias_range[1:0]
     - in
     - vdd_core
     - static sink range: 1, 2, 4 and 8 uA for 00, 01, 10 and 11 (01 in use and for the trim)
   * - out_signal, out_reset
     - out
     - analog
     - held signal and reset levels into the ADC (1 pF each)
   * - code[4:0]
     - out
     - vdd_core
     - trim code, read by the tester and stored by the chip
   * - trim_error
     - out
     - vdd_core
     - the search ended at code 0 or 31 and the end check found the part beyond that end

The separate supply pins let each block's current be measured. On the chip they join vdd and vss at the
pads.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Range
     - Note
   * - vdd
     - 2.7 to 3.6 V
     - sg13_hv devices
   * - vdd_core
     - 1.08 to 1.32 V
     - independent of vdd, every combination allowed
   * - temperature
     - -20 to 70 C
     -
   * - bit line
     - 2 pF wire and 255 other rows
     - as in every bench
   * - ADC load on each output
     - 1 pF
     -
   * - tester at trim
     - 250 kohm with 5 pF from test_sense to ground, 0.5 V on test_ref
     -

The rows are judged at four corners: typical (tt, 3.3 V, 1.2 V, 27 C), slow_cold (ss, 2.7 V, 1.08 V,
-20 C, wcs passives), slow_hot (ss, 2.7 V, 1.08 V, 70 C, wcs) and fast_hot (ff, 3.6 V, 1.32 V, 70 C, bcs).
The crossings that no row's corner covers are given in the Crossings document.

Reading a row
-------------

A 10 us row runs as below, times from the rising edge of sel.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Time (us)
     - Event
   * - 0
     - sel and shs rise, the follower charges the line from ground
   * - 3.0
     - shs falls, the signal level is held
   * - 3.2 to 4.2
     - rst high, soft reset
   * - 4.2
     - shr rises
   * - 7.2
     - shr falls, the reset level is held
   * - 7.5
     - sel falls, and the sink gate is driven to vdd for about 0.3 us to pull the line to ground before it
       returns to vbias, where the sink carries no current

The held differential output is out_reset less out_signal. The readout time runs from sel at half vdd to
the last time that the line is more than 0.25 mV from its level when shs falls.

@READOUT_TREND@

Results
-------

Rows
~~~~

Every row of the specification and the project's own rows, with the figure at each corner. In the source
column, "extracted" means that the pixel, the sink and the sampler were simulated from their extracted
layouts (wiring capacitance) and the other blocks from their schematics, "schematic" that the bench holds
no drawn cell, and "model" that the figure compares the real-number model with those transistors. Mismatch
runs use fixed seeds.

.. include:: results.rst

Reported figures
~~~~~~~~~~~~~~~~

These figures have no limit. Each comes from the bench named, in the same run as the rows.

.. include:: reported.rst

Area
----

@AREA@

Trim
----

Procedure
~~~~~~~~~

The tester holds 250 kohm in parallel with its probe capacitance (5 pF) from test_sense to ground, and
0.5 V on test_ref, with sel low and bias_range at 01. It releases reset_n, raises trim_start and gives eight
periods of trim_clk at 25 us.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Period
     - Action
   * - 1
     - the trim path turns on: a cascode holds the bit line near a read's level, and the sink's own
       current, less half a DAC step, flows into test_sense
   * - 2 to 6
     - one trial bit each, MSB first: set on the rising edge, the comparator strobed on the falling edge
       (through a level shifter to vdd), the decision registered on the next rising edge
   * - 7
     - end check: when the search has ended at code 0 or 31, one more strobe at that code (at 31 with the
       spare DAC unit, check_high, which puts the comparison half a step above code 31)
   * - 8
     - the trim path turns off and the code holds on code[4:0]

The search ends at the code whose sink current is nearest 2 uA. trim_error rises only if the end check finds
the part still beyond code 0 or 31, as it does for an open or a shorted test pin. The tester then reads
code[4:0] for the chip to store, and lets trim_start fall. After reset the search register holds code 12,
the nominal code.

@TRIM_ENDS@

Stored code at power-up
~~~~~~~~~~~~~~~~~~~~~~~

In the field the stored code is put on code_in[4:0] and code_select is held high, which drives the DAC from
it with no clock and keeps the search idle. The row stored_code_bias power-cycles the column with the code
that the search found at the same corner and temperature and reads the sink current after the bias has
started.

Drift of the 27 C code
~~~~~~~~~~~~~~~~~~~~~~

@DRIFT@

Voltage stress at 3.6 V
-----------------------

@STRESS@

Soft-reset lag
--------------

@LAG@

Read noise
----------

@NOISE@

Real-number model
-----------------

@MODEL@

Trim logic
----------

@LOGIC@

Plots
-----

@PLOTS@

Open items
----------

@OPEN@
