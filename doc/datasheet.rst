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
     - spice/bias.sp, drawn
     - weak-inversion beta multiplier on rppd with start-up, the 5-bit DAC Iu (30 + code) with a spare unit,
       the vbias diode in 8, 4, 2 and 1 segments for bias_range (unused segments' gates pulled to vss), and the buffer and half-step references
   * - sampler
     - spice/sampler.sp, drawn
     - two 0.5 pF cap_cmim sample capacitors in common centroid, each with a PMOS source-follower buffer
       into the 1 pF ADC load
   * - comparator
     - spice/comparator.sp, drawn
     - StrongARM comparator with PMOS inputs, a NAND latch that holds the decision, and a shift down to
       vdd_core
   * - level_shift
     - spice/level_shift.sp, drawn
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
   * - col
     - analog
     -
     - bit line from the array (2 pF wire, the selected pixel and 255 other rows in the benches)
   * - sel
     - in
     - vdd
     - row select, high for the whole read of a row
   * - rst
     - in
     - vdd
     - pixel soft reset, pulsed inside the read (the array's, driven in the benches)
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

Column macro
------------

spice/column.sp is the analog macro that is drawn as one cell: the sink, the sampler, the bias, the
comparator and ten level shifters, one each for code[4:0], trim_mode, strobe, check_high and
bias_range[1:0]. The pixel array, the bit line wire and the trim logic with its standard cells belong to
the chip and stand around the macro in the benches (benches/column_fixture.inc). The macro's pins, in the
subcircuit's order:

.. list-table::
   :header-rows: 1
   :widths: 30 10 14 46

   * - Pin
     - Direction
     - Domain
     - Function
   * - col
     - analog
     -
     - bit line, at the top edge
   * - vdd, vdd_bias, vdd_buffer, vss, vss_sink
     - supply
     - vdd, vss
     - analog supply, the bias's and the buffers' supplies, ground and the sink device's source
   * - vdd_core
     - supply
     - 1.2 V +-10%
     - low side of the level shifters and the comparator's output
   * - sel, shs, shr
     - in
     - vdd
     - row select (its fall fires the sink's gate pulse), sample signal and sample reset
   * - test_sense, test_ref
     - analog
     -
     - tester pin and reference
   * - bias_range1, bias_range0
     - in
     - vdd_core
     - static sink range, shifted up to vdd
   * - code4 to code0, trim_mode, strobe, check_high
     - in
     - vdd_core
     - the trim logic's outputs, shifted up to vdd for the DAC, the trim path, the comparator and the end check
   * - decision
     - out
     - vdd_core
     - the comparator's decision, into the trim logic
   * - out_signal, out_reset
     - out
     - analog
     - held signal and reset levels, at the bottom edge

The macro is drawn as one cell, 80.0 um wide and 292.5 um tall (23,400 um2), by layout/column.py, which
places the drawn blocks and wires them by hand (no router). From the top edge down it holds the sink, the
bias, the sampler with the comparator beside it (mirrored, so that its decision output faces the sampler),
two level shifters for bias_range[1:0] above the comparator, and the other eight level shifters in a row
along the bottom edge. col enters at the top edge. out_signal, out_reset, test_sense, decision, code[4:0],
trim_mode, strobe and check_high leave at the bottom edge, each column's own. The lines that every column
shares (vdd, vdd_bias, vdd_buffer, vss, vss_sink, vdd_core, sel, shs, shr, test_ref and bias_range[1:0])
run on Metal5 across the whole width and cross both side edges at the same height, so that macros placed
side by side join them. The cell column_pair, two macros abutted, passes DRC and LVS against its own
two-instance schematic (spice/column_pair.sp), whose own pins carry the suffixes _left and _right.

.. list-table:: Shared lines, height above the bottom edge (Metal5, 0.24 um wide)
   :header-rows: 1

   * - Line
     - Height (um)
   * - vdd_core
     - 9.53
   * - vdd_buffer
     - 35.98
   * - vss
     - 69.72
   * - test_ref
     - 74.9
   * - shr
     - 75.92
   * - shs
     - 76.77
   * - bias_range1, bias_range0
     - 125.2, 126.1
   * - vdd_bias
     - 190.14
   * - sel
     - 253.3
   * - vss_sink
     - 258.83
   * - vdd
     - 260.0

vbias runs from the bias to the sink alone on a Metal4 track of the left channel, between two vss tracks,
41 um long. col, ihalf, test_sense and trim_mode share that channel, with vss on ihalf's track below its
pin so that col and test_sense never run side by side. The DAC's code and range lines come up the right
side and cross the bias's pin rows on Metal5, and strobe reaches the comparator from below, away from
test_sense and vbias. On their way to the pins the eight code and range lines cross the Metal4 tracks of
vbias and test_sense once each, unshielded, with 0.19 to 0.31 fF to vbias and at most 0.16 fF to
test_sense a line (1.97 and 0.58 fF for all eight, signoff extract of signoff/column.toml at 1f9c300), and strobe_hv has nothing measurable to test_sense.
They switch only in the trim search, whose strobe comes 12.5 us after each code change. The macro's flat extraction (signoff extract of signoff/column.toml at 1f9c300) gives
vbias 12.8 fF of wiring between the blocks, test_sense 76.3 fF (most of it to the vss tracks), col 42.1 fF,
out_signal 3.4 fF and out_reset 3.7 fF. The column bench's fixture carries these as loads
(benches/column_wiring.inc), and the model bench's read and line decks carry vbias's and col's.

layout/column.py also writes the macro's LEF abstract, build/lef/column.lef, from the same geometry: its
size, each pin on the metal that carries its label and the rest of Metal1 to TopMetal2 as obstruction.
signoff's lef check reads it in signoff/column.toml.

One macro serves one column. Side by side in a single row the macros serve a column pitch of 80 um or
more. At the drawn pixel's 7.06 um pitch, 80 um spans 11.3 columns, so a column-parallel array places the
macros in 12 staggered rows below the array, or in 6 above and 6 below it, each bit line running to its
own macro.

.. image:: column.png
   :width: 30%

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

Near its final level the line settles with the follower's source transconductance at the sink current,
a tail constant near C UT / Ib in weak inversion (the follower's bulk is at ground), lengthened by the
select device, moderate inversion and the photodiode's bootstrap through the follower's gate. The sink's
gate also takes part. The line's rise lifts vbias through the sink's gate-drain capacitance, and vbias
relaxes with the diode segments in use. Each unused segment has its gate pulled to vss rather than left on
vbias, so that the kick meets only the gates in use.

The table gives the readout on the transistors at each corner's code nearest 2 uA, on all four ranges at
typical and on range 01 at the other corners, and the sink gate's relaxation constant on each range that
the model bench fits at that corner (model bench, with the pixel, sink, bias and sampler extracted). A range
that the bench does not read or fit at a corner is marked "not run". Whether the 8 uA read is faster than
the 4 uA read is given by the row "8 uA read over 4 uA read" (read_8ua_over_4ua, above 1 when the 8 uA read
is the slower) where the model bench prints it, and otherwise by the two readout rows at typical.

.. include:: readout.rst

The model's agreement with these reads is given under Real-number model. The settling plot (settling.png)
shows the line's error against the 0.25 mV criterion on a log axis.

The sink runs at 2 uA for power and swing. Its energy per row against that at 8 uA is the energy ratio under
Real-number model, and the follower's lower gate-source voltage at 2 uA leaves more headroom for the swing.
The model bench's read is one row after a gate pulse, so its times differ a little from the column bench's
readout_time, which is the worst of a staircase of exposures.

Results
-------

Rows
~~~~

Every row of the specification and the project's own rows, with the figure at each corner, from the
configurations signoff/butcolumn.toml and, for the rows marked with a cell, that cell's own configuration.
In the source column, "extracted cells" means that all six analog blocks were simulated from their
extracted layouts (wiring capacitance), "extracted" and a cell that the bench held that cell extracted and
the rest as schematics, and "model against extracted cells" that the figure compares the real-number model
with those transistors. The logic and flow rows run once with no analog corner, and their figures stand under
typical, where they are judged. Mismatch runs use fixed seeds. Every row is met.

.. include:: results.rst

Reported figures
~~~~~~~~~~~~~~~~

These figures have no limit. Each comes from the bench named, in the same run as the rows.

.. include:: reported.rst

Layout
------

One klayout.db script a cell in layout/ places the kit's PCells and wires the six drawn cells, sharing the
drawing helpers of layout/drawing.py (``make layout`` writes build/gds). The sampler's two 0.5 pF capacitors
are split in halves in a cross-quad inside a ring of dummy capacitors, and its two followers are split in
halves on the diagonals of a quad, each half in an n-well of its own tied to its follower's source, with a
dummy beside it. The twelve source devices of each buffer share one vdd n-well with the reference, in two
rows about a common centroid, with dummies at the row ends. The sink's mirror pair sits side by side in one
orientation, and its four sink fingers alternate source and drain.

The bias is folded into a strip 78.69 um wide, the sink's width, so that the column stands below the array
as one strip. xm2's 32 fingers stand in three rows of 12, 8 and 12 with xm1's four fingers at the centre of
the middle row, a dummy finger at each row end. Every PMOS unit on gate_p (xm3 and xm4 as 22 units each,
the 62 DAC units and the half unit) stands in one array of 7 columns by 17 rows at a pitch of 7.6 by 1.5 um
inside a ring of dummies tied to vdd. The thirty fixed units fill the two columns beside the centre, and
every other group is placed in pairs mirrored through the array's centre, handed out by distance from it,
so that every multi-unit group shares the centre as its centroid and each bit spreads over the array.
Bit 0 sits one row pitch (1.5 um) above the centre and the end-check unit one pitch below it, so their
gradient errors are equal and opposite. The half unit is one 12 um device over two slots, mirrored by a
12 um dummy. The units' gates join on poly lines under a Metal1 plane tied to vdd, which carries their
sources, so no line above the array couples to gate_p. The eight vbias diode segments stand in one row with
a dummy at each end, turned a quarter to fit the width, and the rppd resistor is the kit's PCell folded into
ten stripes. vbias runs on two Metal4 spines between the array's columns and on the channel track nearest
the switch rows, with a free track beside it, the DAC's bit lines above it and a vss track between it and
ihalf. Its wiring is 32.8 fF, 12.9 fF of it to vss, 9.8 fF to vdd, 0.34 fF to gate_p and 0.2 fF to ihalf
(signoff extract of the bias at commit fa3b803).
In the comparator, the input pair is a cross-coupled
quad of 10 um halves, both latch pairs, their reset switches, the output inverters and the NAND latch are
mirrored about the centre line with out_p and out_n routed as mirror images, and the shift down to
vdd_core sits at the bottom edge beside its rail. The level shifter is one cell with its vss, vdd_core and
vdd rails at the same height on both side edges.

The kit's KLayout deck (DRC, latch-up LU.b among it) and netgen (LVS) pass on each cell in its own
configuration, and layout/kit_rules.py measures LU.b and the wide-metal spacing rules on each GDS in CI.
Each drawn cell is simulated in every bench from its extracted netlist (wiring capacitance). The table
gives each cell's area and wiring capacitance as signoff measures them on its layout, and its outline from
build/gds.

.. include:: cells.rst

Area
----

The area of one column is its drawn macro, its routed logic and one pixel (one row of the array), each
signoff's figure on its layout. The table first gives the blocks inside the macro, each signoff's figure in
its own configuration, with ten level shifters. Their sum against the macro's outline is the space that the
strip's wiring channels take.
The trim logic's area is the die of the block that the flow bench places and routes with the kit's OpenROAD
flow. The die is 78 um wide, so that the block stands below its column's macro, and has the fewest rows at
which the flow still closes.

.. include:: area.rst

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

For every part whose DAC is monotonic (row trim_monotonic), the search ends at the highest code whose
compared current, the sink current less half a nominal unit, is not above the comparator's threshold.
That is the code nearest 2 uA to within the comparator's offset, except where a DAC step departs far from
a unit: with the MSB step 4 sigma short (0.33 of a unit) and a +6 mV offset, the logic bench's case at
0.94 of the typical unit current ends two codes from the nearest, 2.2% high.

``make trim-ends`` shows the end check at typical with tester resistors of 348 kohm (nearest code 0),
362 kohm (below code 0), 171 kohm (nearest code 31) and 168 kohm (above code 31). The trim bench, with the
drawn core extracted, ended at code 0, 0, 31 and 31 with trim_error 0, 1, 0 and 1 (at commit 489ea40). The
logic bench keeps these four cases, and the open and shorted pin, in CI.

Stored code at power-up
~~~~~~~~~~~~~~~~~~~~~~~

In the field the stored code is put on code_in[4:0] and code_select is held high, which drives the DAC from
it with no clock and keeps the search idle. The row stored_code_bias power-cycles the column with the code
that the search found at the same corner and temperature and reads the sink current after the bias has
started.

Drift of the 27 C code
~~~~~~~~~~~~~~~~~~~~~~

The reference is PTAT (a weak-inversion beta multiplier on rppd), so a code found at 27 C gives a sink
current about 13% lower at -20 C and 12% higher at 70 C (drift_cold_pct and drift_hot_pct under Reported
figures). The rows bias_trimmed and stored_code_bias use the code found at each corner's own temperature,
so they do not show this drift. The readout's tail constant, near C UT / Ib, stays nearly flat with a PTAT
current, so the readout moves little with the 27 C code held:

.. list-table:: Typical process, 3.3 V, code 12 found at 27 C and held (model records of ``make model-records``,
   transistors and model, every block extracted, at commit f5c553c)
   :header-rows: 1

   * - Temperature (C)
     - Sink current (uA)
     - Readout, transistors (us)
     - Readout, model (us)
     - Code nearest 2 uA there
   * - -20
     - 1.760
     - 0.399
     - 0.425
     - 18
   * - 27
     - 2.021
     - 0.431
     - 0.469
     - 12
   * - 70
     - 2.263
     - 0.465
     - 0.490
     - 7

A part trimmed once at 27 C and run at -20 or 70 C is therefore outside the 1.9 to 2.1 uA of the bias
rows, with its readout still far inside 1.2 us. Trimming at the temperature of use, or a reference with a
flat current, is needed to hold 2 uA over temperature with one stored code.

Voltage stress at 3.6 V
-----------------------

The process specification allows 3.3 V on an hv gate, for hv NMOS of L 0.6 um and more and hv PMOS of L 0.5 um
and more. Every hv device is drawn at those lengths or longer. At the top of the supply range the switches and
the logic at vdd swing from rail to rail, so many devices hold the whole supply across their oxide. The table
lists, by block, every device whose gate is more than 3.3 V from its source, drain or bulk at fast_hot while
the column is idle or reading, with the largest voltage and how long it lasts. In the table, always means
whenever the column is idle and through the whole of every row, and times in a row are out of its 10 us. The
figures come from a one-off transient deck of the column at fast_hot, with every block simulated from its
schematic as at commit 8c7d354.

Each run powers up, idles for 20 us with the stored code selected and the trim off, reads four rows and idles
again, on bias ranges 00, 01, 10 and 11 at code 12 and on range 01 at code 19 with the comparator's held
decision high. The four rows read a photodiode not yet reset since power-up, a 200 mV exposure, the brightest
linear exposure (1150 mV) and an exposure beyond saturation, which drives the photodiode to -0.25 V. With the
trim off, the comparator is held in reset, the mode, strobe and check_high shifters have their inputs low, and
test_sense is held at ground by the tester's 250 kohm as in the column bench.

.. list-table:: Devices above 3.3 V across the oxide at fast_hot (vdd 3.6 V), trim off
   :header-rows: 1
   :widths: 11 19 25 8 37

   * - Block
     - Device
     - Terminals
     - Largest (V)
     - Exposure
   * - pixel
     - xreset
     - gate to drain, or gate to bulk
     - 3.60
     - always, gate to drain while rst is low (idle, and 9 us of each row) and gate to bulk for the 1 us reset
   * - pixel
     - xfollow
     - gate to drain
     - 3.85
     - while the photodiode is below 0.3 V, here before its first reset after power-up (3.37 V) and from an exposure beyond saturation until the reset 3.2 us into the row that reads it
   * - pixel
     - xselect
     - gate to bulk
     - 3.60
     - 7.5 us of each row (sel high)
   * - pixel
     - xselect
     - gate to source and drain
     - 3.60
     - 3.2 us of a row that reads a photodiode near or below ground, while the line stays at ground until the reset
   * - sink
     - xsink
     - gate to source, drain and bulk
     - 3.61
     - the gate pulse, 0.22 us of each row
   * - sink
     - xgate_up
     - gate to source, drain and bulk
     - 3.60
     - the gate pulse, 0.22 us of each row
   * - sink
     - xgate_bias
     - gate to bulk, or gate to source
     - 3.61
     - always, gate to bulk whenever idle and for 9.8 us of each row, and gate to source for the 0.21 us pulse
   * - sink
     - xinvsel_p
     - gate to drain, source and bulk
     - 3.60
     - gate to drain always, and gate to source and bulk while sel is low (idle, and 2.5 us of each row)
   * - sink
     - xinvsel_n
     - gate to drain, source and bulk
     - 3.60
     - gate to drain always, and gate to source and bulk while sel is high (7.5 us of each row)
   * - sink
     - xnor_p1
     - gate to source, drain and bulk
     - 3.60
     - whenever idle, and 2.5 us of each row
   * - sink
     - xnor_p2
     - gate to drain, bulk and source
     - 3.60
     - gate to drain whenever idle and for 1.7 us of each row, gate to bulk for 6.7 us of each row, and gate to source (3.55 V) for 0.03 us of each row
   * - sink
     - xnor_n1
     - gate to source, drain and bulk
     - 3.60
     - 7.7 us of each row (sel high and the pulse)
   * - sink
     - xnor_n2
     - gate to source, drain and bulk
     - 3.60
     - whenever idle, and 1.7 us of each row
   * - sink
     - xinvp_p
     - gate to source, drain and bulk
     - 3.61
     - whenever idle, and 9.7 us of each row
   * - sink
     - xinvp_n
     - gate to drain, source and bulk
     - 3.61
     - gate to drain whenever idle and for 9.9 us of each row, and gate to source and bulk for 0.16 us of each row
   * - sink
     - xinvtrim_p, xcopy_off, xcasc_off, xhalf_off
     - gate to source, drain and bulk
     - 3.60
     - always while the trim is off
   * - sink
     - xinvtrim_n, xcascode, xhalf_on
     - gate to drain
     - 3.60
     - always while the trim is off
   * - sink
     - xcopy_out
     - gate to drain
     - 3.60
     - always while the trim is off, with test_sense at ground
   * - sampler
     - xswitch_s
     - gate to bulk
     - 3.60
     - the 3 us signal sample of each row
   * - sampler
     - xswitch_s
     - gate to source and drain
     - 3.60
     - the 3 us signal sample of a row that reads a photodiode near or below ground (line at ground)
   * - sampler
     - xswitch_r
     - gate to bulk
     - 3.60
     - the 3 us reset sample of each row
   * - bias
     - xs0 to xs4
     - gate to drain with the code bit low, gate to bulk with it high
     - 3.60
     - always
   * - bias
     - xs5
     - gate to drain
     - 3.60
     - always while the trim is off
   * - bias
     - xr1p, xr0p
     - gate to source, drain and bulk with the range bit low, gate to drain with it high
     - 3.61
     - always
   * - bias
     - xr1n, xr0n
     - gate to drain with the range bit low, gate to source, drain and bulk with it high
     - 3.61
     - always
   * - bias
     - xp2a, xp34, xp58a
     - gate to bulk
     - 3.61
     - always on ranges 00 and 01
   * - bias
     - xp2b
     - gate to bulk
     - 3.61
     - always on ranges 00 and 10
   * - bias
     - xp58b
     - gate to bulk, and on range 10 also gate to source and drain
     - 3.61
     - always on ranges 00 and 10
   * - bias
     - xp58c
     - gate to source, drain and bulk
     - 3.60
     - always on ranges 10 and 11
   * - bias
     - xo2a
     - gate to bulk on range 10, gate to source, drain and bulk on range 11
     - 3.60
     - always on ranges 10 and 11
   * - bias
     - xo2b, xo58b
     - gate to source, drain and bulk
     - 3.60
     - always on ranges 01 and 11
   * - bias
     - xo2c
     - gate to source, drain and bulk
     - 3.61
     - always on ranges 00 and 01
   * - bias
     - xo34, xo58a
     - gate to source, drain and bulk
     - 3.60
     - always on ranges 10 and 11
   * - comparator
     - xstbp, xrst1 to xrst4, xbufpp, xbufnp
     - gate to source, drain and bulk
     - 3.60
     - always while the trim is off
   * - comparator
     - xstbn, xbufpn, xbufnn
     - gate to drain
     - 3.60
     - always while the trim is off
   * - comparator
     - xlatp_p, xlatp_n
     - gate to bulk
     - 3.60
     - always while the trim is off
   * - comparator
     - xinp
     - gate to bulk
     - 3.60
     - always while the trim is off, with test_sense at ground
   * - comparator
     - xsetn1, xsetn2, xclrp2
     - gate to source, drain and bulk
     - 3.60
     - always, with the held decision low
   * - comparator
     - xsetp1, xsetp2
     - gate to drain
     - 3.60
     - always, with the held decision low
   * - comparator
     - xclrn1
     - gate to bulk
     - 3.60
     - always, with the held decision low
   * - comparator
     - xsetp2, xclrn1, xclrn2, xdownn
     - gate to source, drain and bulk
     - 3.60
     - always, with the held decision high
   * - comparator
     - xclrp1, xclrp2, xdownp
     - gate to drain
     - 3.60
     - always, with the held decision high
   * - comparator
     - xsetn1
     - gate to bulk
     - 3.60
     - always, with the held decision high
   * - level_shift
     - xholda, xoutn
     - gate to source, drain and bulk
     - 3.60
     - always, with its input low
   * - level_shift
     - xpulla, xholdb, xoutp
     - gate to drain
     - 3.60
     - always, with its input low
   * - level_shift
     - xholdb, xoutp
     - gate to source, drain and bulk
     - 3.60
     - always, with its input high
   * - level_shift
     - xpullb, xholda, xoutn
     - gate to drain
     - 3.60
     - always, with its input high

A device listed for gate to bulk alone holds the supply against its well or the substrate while its channel is
inverted and sits near its source and drain, so the oxide over the channel carries less than the figure. No lv
device sees more than vdd_core (1.32 V). In the column bench, one device with its drain on vdd stands in for
the other 255 rows' select devices and holds 3.6 V gate to drain always. In the array each of them has its
drain on its own follower's source instead, and the pixel's own select device, when not selected, held at most
2.36 V gate to drain in these runs.

The column bench follows only the vdd-level clocks against the line and the sink gate, and gives 3.605 V for
0.376 us of each row at fast_hot (stress_vgs_v and stress_over_us_per_row under Reported figures). The startup
bench gives vdd on the trim path's pull-off gates for 25.8 us of its 35 us run at fast_hot, that is, whenever
the trim is off.

At a 3.3 V supply (the same deck at fast_hot with vdd at 3.3 V on every range, and at typical on range 01),
the devices in the table hold the supply itself, and coupling lifts some gates by at most 24 mV above it for
less than 0.1 us of a row. Only the pixel's follower then exceeds the rating, with 3.59 V at fast_hot and
3.65 V at typical from gate to drain while its photodiode is below ground. Operation above 3.3 V is outside the
kit's rating for these devices, and the exposure above is stated for the product's qualification.

Soft-reset lag
--------------

Soft reset, 1 us long (rst from 3.2 to 4.2 us of the row), returns the photodiode only part of the way
after a bright frame, which is the known cost of soft reset in a 3T pixel. The first frame after a step
from dark to a 200 mV exposure reads low by 30.6% at typical, 18.1% at slow_cold, 22.8% at slow_hot and
44.1% at fast_hot (lag_pct, column bench, CI run at dc80194, every block extracted, with the measured wiring
between them). Steady exposures read correctly, and the gain and swing rows
are taken on the second of two repeated frames of each exposure (the third of three for the first, dark
exposure), where a further frame moves the held signal by less than 0.2 mV. A flushed reset (hard, then soft) would
remove the lag and is not part of this design.

Read noise
----------

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the read noise is an
estimate. The noise bench takes .noise of the read path at the dark operating point at typical, with the
row selected and the signal sample tracking, and adds:

- the soft reset's kT/2C on the 20 fF photodiode, in each of the two samples (383.7 uV differential at the
  held outputs, through the 0.843 gain from the photodiode);
- the sampled kT/C on each 0.5 pF capacitor (128.6 uV);
- the line's noise, differenced over the 4.2 us between the two samples (89.1 uV);
- the two buffers' own noise (120.9 uV), which overlaps the sampled kT/C, so the sum errs high.

The total is 431.7 uV rms differential against the specification's 450 uV stretch limit (noise bench,
typical, every block extracted, the CI runs at commits 5298016 and dc80194, which gave the same total; the
parts above are from the first).

Real-number model
-----------------

model/column_read.sv is a real-number SystemVerilog model of one column read for the chip's frame
simulations. While sel is high it integrates the bit line,

    C(v) dv/dt = If - Ib(v, vbias + dvb)

with the follower in the EKV form, If = Is ln^2(1 + exp((VP - vs) / (2 UT))), VP = (Vg - VT0) / n, and its
source vs = v + If R behind the select device's resistance R. Ib is the sink current at the line level for
the code and range, and dvb is the sink gate's change, driven by the line through the sink's gate-drain
capacitance and relaxing with its time constant. The photodiode floats during the read and follows the
line through the follower's gate, so Vg is the photodiode level when the line has settled. The held
outputs are the sampler's followers applied to the line when shs and shr fall. The energy per row is vdd
times the charge that the follower draws while sel is high, the line's charge and the sink current; the
bias, the buffers and the gate pulse are not counted.

The model bench (command bench model) takes every parameter at its corner from short decks of the listed
cells, simulated through signoff's corner header and the same netlists as the rows (the pixel, sink, bias
and sampler extracted): Is, VT0, n and R from a DC sweep of the pixel through its select device, the sink
current against code and line level and on each range, the line's capacitance, the sink gate's coupling
and time constant and the photodiode's share from the line's AC response, and the sampler's DC transfer. It
then reads one row on the transistors at the code nearest 2 uA (and at typical on all four ranges) and
runs the model for the same reads.

The tables compare the model with the transistors at 2 uA at each corner's code, and on all four ranges at
typical. The error is the model's readout over the transistors' less 1, so a negative error means that the
model reads faster. The rows model_readout_2ua and model_readout_sweep judge it under Results, and
energy_trend judges the energy ratio at typical. The model's energy per row at 2 and 8 uA is given under
Reported figures (energy_2ua_pj and energy_8ua_pj).

.. include:: model.rst

``make model-records``, which runs outside CI, runs the model over the whole swing at each corner and writes
its gain at 200 mV and its linear swing to build/records/transfer_summary.csv, to be set beside the column
bench's rows. At commit f5c553c, with every block extracted, the model gave a gain at 200 mV of 0.834,
0.816, 0.806 and 0.843 and a linear swing of at least 1.00 V, 0.773 V, 0.881 V and at least 1.01 V at
typical, slow_cold, slow_hot and fast_hot. With one slope factor the model's transfer is a straight line
until the sink leaves saturation.

The planted fault gate_return fires the sink's one-shot at sel rise instead of after sel falls, in the
schematic and the layout, so the gate returns from vdd during the read. The model, which cannot know it,
then misses the transistor readout by 30.7 to 42.0% over the corners, and the row model_readout_2ua fails
(faults check of the CI run at dc80194).

Trim logic
----------

rtl/trim_search.sv holds the search in synthesisable SystemVerilog. Its states are Idle, Settle, Search,
EndCheck and Done. Every flop resets asynchronously on reset_n, and the code register holds the code's
difference from the nominal code 12, so reset gives code 12 with no set flop. The outputs are code,
trim_mode (the trim path on), strobe (the low phase of trim_clk in a trial period), check_high (the spare
unit in the end check at code 31) and trim_error. In the column benches it is co-simulated in ngspice
through d_cosim and Verilator, with its inputs and outputs through the kit's 1.2 V standard-cell buffers
and the level shifters.

The logic bench (command bench logic) runs in Icarus around model/trim_path.sv, a real-number model of the
trim path: the sink current against code with each binary unit's own weight and the spare unit, the half
unit subtracted, the tester's 250 kohm with 5 pF (an open and a shorted pin as options) and a comparator
that decides 10 ns after its strobe rises with a set offset and holds its decision, from either latch
state. Its 8079 cases cover unit currents from 0.66 to 1.46 of typical in 0.005 steps, beyond both ends of
the trim's reach, five DAC mismatch patterns at 4 sigma, both latch states, offsets from -6 to +6 mV, the
open and shorted pin, nearest codes of 0 and 31 and one step beyond each, code_select with code_in, and
reset_n at five points of a search. Each case is checked against the result of a correct search on the
comparator's own threshold, five strobes a search (six with the end check), one turn-on of the trim path,
and trim_mode and check_high low at capture. The reset test starts every input and the comparator's latch
unknown, pulls reset_n low with no clock edge, and checks every output for an unknown or floating value,
then again after a reset during a strobe. The planted fault strobe_on_rising_edge, a strobe on the high
phase of trim_clk, makes 8078 cases miss.

The flow bench (command bench flow) runs the kit's OpenROAD flow on the search for ihp-sg13g2 with
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries in every repair, then times the routed block
at each corner with that library alone, the SDC, a 5% derate and the routed parasitics. trim_clk is the
tester's 25 us clock, and the strobe a combinational generated clock on its port. The decision is
constrained to arrive within 110 ns of the strobe (level shifter and comparator), and the DAC and trim
path outputs to settle eight pin time constants before the strobe. The paths from code_select and code_in
to those outputs are false paths, because the strobe is held off while code_select is high. Violations
count the detailed router's DRC markers, antenna nets after routing and the results of the kit's KLayout
deck on the final GDS, except its global density and coverage results, which hold for the chip after
its fill and are printed apart. The results are in the rows flow_setup, flow_hold and flow_routing. The
block's power grid is the platform's ring and rails, with its TopMetal1 and TopMetal2 straps at half the
platform's pitch, because a pair at the full pitch does not fit in the block's core.

Plots
-----

``make plots`` writes the plots below from the last signoff run in build/signoff (the column and model
benches) and the drawn cells from build/gds, and the generated tables of this document. The plots and
tables in the repository come from the CI run at commit dc80194.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Content
   * - readout_vs_bias.png
     - readout time against sink current at typical, transistors and model (model bench)
   * - read_2ua.png
     - the line in the dark read at 2 uA, transistors and model (model bench, typical, pixel, sink, bias and
       sampler extracted)
   * - transfer.png
     - held differential output against photodiode drop at each corner, steady state (column bench)
   * - sink_vs_code.png
     - sink current against code on range 01 at each corner (model bench)
   * - trim_sequence.png
     - test_sense, code and trim_mode through the tester's sequence at typical (column bench)
   * - settling.png
     - the line's settling error against the 0.25 mV criterion on a log axis, at 1, 2, 4 and 8 uA at typical
       and at 2 uA at each corner, transistors and model (model bench, pixel, sink, bias and sampler extracted)
   * - pixel.png, sink.png, sampler.png, bias.png, comparator.png, level_shift.png
     - the drawn cells

.. image:: settling.png
   :width: 100%

.. image:: readout_vs_bias.png
   :width: 60%

.. image:: read_2ua.png
   :width: 60%

.. image:: transfer.png
   :width: 60%

.. image:: sink_vs_code.png
   :width: 60%

.. image:: trim_sequence.png
   :width: 60%

.. image:: sink.png
   :width: 60%

.. image:: sampler.png
   :width: 60%

.. image:: pixel.png
   :width: 60%

.. image:: bias.png
   :width: 100%

.. image:: comparator.png
   :width: 50%

.. image:: level_shift.png
   :width: 30%

Open items
----------

The pending list (signoff/pending), which CI prints, holds what is not met or not built. It holds one item:

- a tool item: the extraction leaves the body of the sink's rppd delay resistor as a floating node, so
  its 50 fF to vss is lost from the one-shot, and the extracted pulse is a few percent short.

The gate oxide above 3.3 V at the top of the supply range and the drift of the 27 C code are stated above
as properties of this design.
