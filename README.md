# butcolumn

butcolumn is the column readout of a 3T pixel array in IHP SG13G2, built on sg13_hv devices for a 2.7 to
3.6 V supply over -20 to 70 C, for battery-powered capsule and wearable imagers. Each read starts from a bit
line that the column sink has pulled to ground, so the selected pixel's follower charges the line up to its
final level with its own large-signal current. Near that level the line settles with the follower's
transconductance at the sink current, so a higher current reads faster. The sink runs at a low, trimmed
2 uA for power and swing, with the readout far inside its limit. A delta-reset sampling pair holds the signal and reset levels for a column ADC, and an
on-chip successive-approximation search trims the sink current against a tester's resistor and reference.

The circuits are hand-written SPICE on the kit's devices, and the trim search is synthesisable SystemVerilog
co-simulated in ngspice through d_cosim and Verilator. The pixel, the sink and the sampling pair with its
buffers are drawn from the kit's PCells by one klayout.db script, and every row is judged with those three
cells simulated from their extracted layouts (wiring capacitance) and the other blocks from their schematics.

## Block diagram

```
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
```

## Results

Every figure below comes from one run of `.ci/run` on a fresh clone at commit 489ea40, which ended SIGNOFF
OPEN for butcolumn (only the pending rows open) and SIGNOFF PASS for pixel, sink and sampler. In the source
column, "extracted" means that the pixel, the sink and the sampler were simulated from their extracted
layouts (wiring capacitance) and the other blocks from their schematics, and "schematic" that the bench holds
no drawn cell. Corners: typical (tt, 3.3 V, 27 C), slow_cold (ss, 2.7 V, -20 C, wcs), slow_hot (ss, 2.7 V,
70 C, wcs), fast_hot (ff, 3.6 V, 70 C, bcs). Mismatch runs use fixed seeds.

| row | limit | typical | slow_cold | slow_hot | fast_hot | mismatch (fixed seeds) | bench | source |
|---|---|---|---|---|---|---|---|---|
| readout time, select to line within 0.25 mV, trimmed 2 uA | at most 1.2 us | 0.510 | 0.389 | 0.517 | 0.490 | 0.391 to 0.407 (10 at slow_cold) | column | extracted |
| readout time through the drawn pixel, one row read | at most 1.2 us | 0.439 | 0.472 | 0.544 | 0.406 | | read (signoff/pixel.toml) | extracted pixel |
| readout time after the drawn sink's gate pulse, one row read | at most 1.2 us | 0.455 | 0.481 | 0.556 | 0.421 | | read (signoff/sink.toml) | extracted sink |
| linear differential swing, 2.7 V, slow, -20 C | at least 0.3 V | | 0.781 | | | 0.775 to 0.793 (10 at slow_cold) | column | extracted |
| gain, held output over a 200 mV photodiode drop (function_typical, function) | 0.7 to 1.0 | 0.835 | 0.807 | 0.790 | 0.848 | | column | extracted |
| column bias after trim | 1.9 to 2.1 uA | 2.021 | 1.991 | 2.006 | 2.026 | 1.943 to 2.000 (10 at slow_cold) | column | extracted |
| trim code monotonic, smallest step over mean step | at least 0% | 99.8 | 99.9 | 99.9 | 99.9 | 72.9 to 97.0 (30 at slow_cold) | dac | extracted |
| sink current between reads | at most 10 nA | 0.63 | 1.15 | 3.91 | 0.94 | | column | extracted |
| bias start-up after a 10 us ramp | at most 5 us | 0.63 | 1.71 | 1.03 | 0.55 | | startup | extracted |
| self-biased loop, peak return ratio | at most 0.9 | 0.397 | 0.401 | 0.392 | 0.395 | | bias_loop | extracted |
| column offset sigma after sampling, before trim | at most 3 mV | | | | | 1.30 (30 at typical), 1.17 in signoff/sampler.toml | offset | extracted |
| column power, mean over a 10 us row | at most 160 uW | 65.7 | | | | | column | extracted |
| model readout time against transistors, 1, 2, 4, 8 uA and each corner | within 15% | unmet, the model is not built | | | | | model | |
| trim logic bench, reset test, flow slack and routing | no failure, no unknown output, no negative slack, no violation | unmet, not built | | | | | logic, flow | |
| stretch: read noise, estimate from .noise with reset and sampled kT/C added | at most 450 uV | 431 | | | | | noise | extracted |
| stretch: readout energy per row at 2 uA over 8 uA (model) | below 1 | unmet, the model is not built | | | | | model | |
| level shifter, slowest edge, vdd 3.6 V with vdd_core 1.08 V (own row) | at most 100 ns | | | | | 2.17 to 2.28 (10 at slow_cold, vdd 3.6 V) | level_shift | schematic |
| sink current after a power cycle on the stored code, no tester (own row) | 1.9 to 2.1 uA | 2.020 | 1.991 | 2.006 | 2.025 | | column | extracted |
| sink current in the 200 mV read (own row) | 1.9 to 2.1 uA | 2.015 | 1.984 | 2.001 | 2.021 | 1.936 to 1.993 (10 at slow_cold) | column | extracted |
| supply current of one buffer over a row (own row) | at most 8 uA | 5.76 | 4.40 | 5.67 | 7.35 | | column | extracted |
| supply current of the bias over a row (own row) | at most 6 uA | 4.08 | 3.60 | 4.09 | 4.65 | | column | extracted |
| code nearest 2 uA (own row) | 1 to 30 | | | | | 22 to 27 (30 at slow_cold), 2 to 4 (30 at fast_hot) | dac | extracted |
| sink current in a dark read after the trim search (own row) | 1.9 to 2.1 uA | | | | | 1.965 to 2.037, codes 2 and 3 (10 at fast_hot) | trim | extracted |

The column bench's swing is given at slow_cold, the row's corner. At the other corners the incremental gain had
not fallen 10% at the brightest exposure (a 1.15 V drop), so only lower bounds are known there: 0.99 V at
typical, 0.87 V at slow_hot and 1.09 V at fast_hot.

### Reported figures

These figures have no limit. Each comes from the bench named, in the same run, with the drawn core extracted.

| figure | typical | slow_cold | slow_hot | fast_hot | bench |
|---|---|---|---|---|---|
| code found by the search | 12 | 24 | 12 | 3 | column |
| code nearest 2 uA, sink drain at 1.1 V | 12 | 24 | 12 | 3 | dac |
| untrimmed sink current at code 12 (uA) | 2.010 | 1.555 | 2.008 | 2.555 | dac |
| untrimmed sink current at code 12, 30 mismatch samples (uA) | | 1.462 to 1.609 | | 2.446 to 2.617 | dac |
| sink current at code 12 on range 00, 01, 10, 11 (uA) | 1.01, 2.01, 4.01, 8.01 | 0.78, 1.55, 3.10, 6.19 | 1.01, 2.01, 4.01, 8.00 | 1.28, 2.56, 5.10, 10.17 | dac |
| drift of the 27 C code to -20 C and to 70 C (%) | -12.9, +12.0 | -13.2, +12.2 | -13.2, +12.2 | -12.7, +11.9 | dac |
| sink current in the dark, 200 mV and brightest linear read (uA) | 2.021, 2.015, 1.988 | 1.991, 1.984, 1.924 | 2.006, 2.001, 1.785 | 2.026, 2.021, 2.000 | column |
| line level in those reads (V) | 1.53, 1.30, 0.50 | 0.91, 0.73, 0.15 | 1.01, 0.83, 0.11 | 1.94, 1.66, 0.78 | column |
| sink current in the trim, line level then (uA, V) | 2.011, 1.12 | 2.004, 1.31 | 2.008, 1.10 | 2.004, 0.93 | column |
| 200 mV read over trim, less 1 (%) | +0.23 | -0.98 | -0.37 | +0.85 | column |
| lag, first-frame error after a step from dark to 200 mV, 1 us soft reset (%) | 30.5 | 18.2 | 23.0 | 43.8 | column |
| vbias within 0.3 mV after sel rises (us) | 0.295 | 0.277 | 0.324 | 0.318 | column |
| largest gate voltage across the select, sampling and sink gate oxide (V) | 3.31 | 2.71 | 2.71 | 3.61 | column |
| time above 3.3 V on those gates, per row (us) | 0.27 | 0 | 0 | 0.32 | column |
| vdd across the trim path's pull-off gates, and time above 3.3 V (V, us) | 3.3, 0 | 2.7, 0 | 2.7, 0 | 3.6, 25.8 of 35 | startup |

At slow_hot the brightest linear read leaves the line at 0.11 V, where the sink leaves saturation, so its
current there is 11% low. The rows judge the 200 mV read. The trim is taken with the line held by the trim cascode at 0.93 to 1.31 V, and the
200 mV read stays within 1% of the trimmed current at every corner.

A row marked unmet is also listed, with its reason, in signoff/pending, which CI prints. The crossings of the
ranges (fast and hot at 2.7 V, and transistors against the other passives' corner) are given in the Crossings document.

## Run times

`.ci/run` on a fresh clone took 13.9 minutes on 8 cores (89 CPU-minutes, nearly all of it in `signoff run`).
One column run with the drawn core extracted takes about 2.7 minutes at typical on one core.

## Layout

One script, layout/draw.py, places the kit's PCells and wires the three drawn cells (`make layout` writes
build/gds). The sampler's two 0.5 pF capacitors are split in halves in a cross-quad inside a ring of dummy
capacitors, and its two followers are split in halves on the diagonals of a quad, each half in an n-well of
its own tied to its follower's source, with a dummy beside it. The twelve source devices of each buffer
share one vdd n-well with the reference, in two rows about a common centroid, with dummies at the row ends.
The sink's mirror pair sits side by side in one orientation, and its four sink fingers alternate source and
drain. The kit's KLayout deck (DRC, latch-up LU.b among it) and netgen (LVS) pass on each cell, and
layout/kit_rules.py measures LU.b and the wide-metal spacing rules on each GDS in CI. A planted slip, the
sink's source strips drawn down to the vss rail, is caught by LVS in the sink's faults check.

| cell | area (um2) | outline (um) | wiring capacitance (fF) | picture |
|---|---|---|---|---|
| pixel | 33.5 | 7.06 x 4.75 | 3.5 | doc/pixel.png |
| sink | 2930 | 78.55 x 37.3 | 204 | doc/sink.png |
| sampler | 4431 | 47.5 x 99.5 | 115 | doc/sampler.png |

The areas and wiring capacitances are signoff's figures from the CI run named under Results. The bias,
comparator, level shifters and trim logic are not drawn yet.

## Open items

The pending list in signoff/pending holds every row and part that is not met or not built: the real-number
model and its rows, the logic bench, reset test and flow of the trim search, the datasheet, the layout of
the blocks not yet drawn, and the faults that need those parts. It also holds one tool item: the extraction leaves the sink delay resistor's body as a
floating node, so its 50 fF to vss is lost from the one-shot. These design items are open as well:

- Gate oxide at 3.6 V. The level shifters' PMOS, the comparator's strobe inverter and shift-down PMOS, and the
  sink's gate switch and trim-path pull-off devices hold vdd across their oxide whenever they are idle, which
  exceeds the kit's 3.3 V rating at the fast_hot supply. Every hv PMOS is at L of 0.5 um or more and every hv
  NMOS at 0.6 um or more, as the process specification asks for 3.3 V.
- The stored code drifts with temperature (see Stored code).
- The offset bench reads only two rows, so its dark output carries a soft-reset lag of about 12 mV in its
  mean. The row judges the sigma, which the lag does not affect.

## Using it

On a fresh machine with the tools below on PATH, the kit under `$PDK_ROOT` and `pip install numpy pytest
klayout` done (`.ci/run` does all of this):

| command | what it does |
|---|---|
| `make test` | builds everything, draws the layout, runs the measurement scripts' tests and the kit-rule script, then `signoff run` on every configuration in signoff/ (the test command of CI) |
| `make column` | runs the whole column at the typical corner (`CORNER=slow_cold` for another) |
| `make trim` | steps the tester's trim sequence at one corner and prints the code, test_sense and decision in each trim_clk period, and the sink current in a dark read after it |
| `make trim-ends` | runs the trim bench at typical with tester resistors that put the nearest code at 0, below 0, 31 and above 31 |
| `make layout` | draws the pixel, the sink and the sampler into build/gds |
| `make kit-rules` | measures LU.b and the wide-metal spacing rules on the drawn cells |
| `make layout-png` | renders the drawn cells to doc/*.png |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges (crossings/crossings.toml, outside CI) |

The project needs `signoff`, its sign-off tool, which judges every row against the locked limits. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. While rows or parts stand in signoff/pending the
verdict is `SIGNOFF OPEN`. Other tools used: ngspice 45 with the kit's OSDI models, Verilator (through
ngspice's vlnggen script), KLayout, Magic and netgen (for signoff's checks), Python 3 with NumPy, pytest and
the klayout module, and GNU make.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| vdd, vss | supply | 2.7 to 3.6 V | analog supply and ground |
| vdd_bias, vdd_buffer | supply | vdd | supply of the bias block and of the two buffers, tied to vdd at the chip's pads |
| vss_sink | supply | vss | return of the sink device alone, tied to vss at the chip's pads |
| vdd_core | supply | 1.2 V +-10% | trim logic and the low side of the level shifters |
| pd | analog | | photodiode node of the pixel (the photodiode itself is in the benches) |
| sel | in | vdd | row select, high for the whole read of a row |
| rst | in | vdd | pixel soft reset, pulsed inside the read |
| shs, shr | in | vdd | sample signal and sample reset (high tracks, the falling edge holds) |
| test_sense | out | analog | the sink's current less Iu/2 during the trim, into the tester's 250 kohm |
| test_ref | in | analog | the tester's 0.5 V reference |
| trim_clk, trim_start, reset_n | in | vdd_core | trim clock (25 us), search start, asynchronous logic reset |
| code_select, code_in[4:0] | in | vdd_core | static inputs (code_select high drives the DAC from code_in, the stored code, with no clock) |
| bias_range[1:0] | in | vdd_core | static sink range: 1, 2, 4, 8 uA for 00, 01, 10, 11 (01 in use and for the trim) |
| out_signal, out_reset | out | analog | held signal and reset levels into the ADC (1 pF each) |
| code[4:0] | out | vdd_core | trim code, read by the tester and stored by the chip |
| trim_error | out | vdd_core | the search ended at code 0 or 31 and the end check found the part beyond that end |

The separate supply pins let each block's current be measured. On the chip they join vdd and vss at the pads.

## Reading a row

A 10 us row runs as below, times from the rising edge of sel.

| time (us) | event |
|---|---|
| 0 | sel and shs rise, the follower charges the line from ground |
| 3.0 | shs falls, the signal level is held |
| 3.2 to 4.2 | rst high, soft reset |
| 4.2 | shr rises |
| 7.2 | shr falls, the reset level is held |
| 7.5 | sel falls, and the sink gate is driven to vdd for about 0.3 us to pull the line to ground before it returns to vbias, where the sink carries no current |

The held differential output is out_reset less out_signal. Near its final level the line settles with the
follower's transconductance at the sink current, so the last 0.25 mV has a tail constant near C n UT / Ib and
a higher sink current reads faster. The sink runs at 2 uA for power and swing, with the readout far inside its
limit at every corner.

Soft reset, 1 us long (rst from 3.2 to 4.2 us), returns the photodiode only part of the way after a bright
frame, so the first frame after a step from dark to a 200 mV exposure reads low by the lag_pct figure under
Results (18 to 44% over the corners), and steady exposures read correctly.

## Trim procedure

The tester holds 250 kohm in parallel with its probe capacitance (5 pF) from test_sense to ground, and
0.5 V on test_ref, with sel low and bias_range at 01. It releases reset_n, raises trim_start and gives eight
periods of trim_clk at 25 us. The first period turns the trim path on, which copies the sink's own current,
less half a DAC step, into test_sense while a cascode holds the bit line near a read's level. Each of the
next five periods sets one trial bit, MSB first, on the rising edge, strobes the comparator on the falling
edge and registers its decision on the next rising edge, so the search ends at the code nearest 2 uA. When
the search ends at code 0 or 31, the seventh period strobes once more at that code, at 31 with a spare DAC
unit (check_high) that moves the comparison half a step above code 31, and trim_error rises only if the part
is still beyond that end. An open or a shorted test pin ends the search at 0 or 31 and raises trim_error.
After the eighth rising edge the code holds on code[4:0], trim_mode has fallen, and the tester reads the code
for the chip to store and lets trim_start fall. After reset the search register holds code 12, the nominal
code. At power-up in the field the stored code is put on code_in[4:0] and code_select is held high, which
drives the DAC from it with no clock.

`make trim-ends` shows the end check at typical with tester resistors of 348 kohm (nearest code 0),
362 kohm (below 0), 171 kohm (nearest code 31) and 168 kohm (above 31). The trim bench at typical, with the
drawn core extracted, at commit 489ea40, ended at code 0, 0, 31 and 31 with trim_error 0, 1, 0 and 1.

## Stored code

The reference is PTAT (a weak-inversion beta multiplier on rppd), so a code found at 27 C gives a sink current
13% lower at -20 C and 12% higher at 70 C (drift_cold_pct and drift_hot_pct under Results). The row
stored_code_bias power-cycles the column with the code that the search found at the same corner and
temperature, so it shows that the stored code is applied, not this drift. The readout with the 27 C code at
-20 and 70 C will come from the real-number model, which is not built yet.

## Files

| path | contents |
|---|---|
| spice/ | one hand-written subcircuit a block: pixel, sink, bias, sampler, comparator, level_shift, and the top, column |
| rtl/ | trim_search.sv, and trim_search_cosim.sv, its one-vector wrapper for d_cosim |
| layout/ | draw.py, the layout script of the drawn cells, and kit_rules.py, the measurement of LU.b and the wide-metal spacing rules |
| benches/ | ngspice decks, one a bench. The column and trim benches share column_fixture.inc (supplies, tester, drivers, loads). column_timing.py is the column bench's timeline, gen_column_stimulus.py writes its clocks (column_stimulus.inc) from it, and column_post.py measures its waveforms. read.sp is the drawn pixel's and sink's one-row read |
| signoff/ | the configurations (butcolumn, and pixel, sink and sampler for the drawn cells), the locked limits (copies, never edited) and the pending list |
| crossings/ | the configuration of the crossings of the ranges, run outside CI |
| tests/ | tests of the measurement scripts (cases/ holds their inputs) and the planted faults (faults/) |
| doc/ | design review table, the crossings, the log of design failures, and the layout plots with their script |
