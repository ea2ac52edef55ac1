# butcolumn

butcolumn is the column readout of a 3T pixel array in IHP SG13G2, built on sg13_hv devices for a 2.7 to
3.6 V supply over -20 to 70 C, for battery-powered capsule and wearable imagers. Each read starts from a bit
line that the column sink has pulled to ground, so the selected pixel's follower charges the line up to its
final level and the settling is set by the follower, not by the sink current. The sink therefore runs at a
low, trimmed 2 uA. A delta-reset sampling pair holds the signal and reset levels for a column ADC, and an
on-chip successive-approximation search trims the sink current against a tester's resistor and reference.

The circuits are hand-written SPICE on the kit's devices, the trim search is synthesisable SystemVerilog
co-simulated in ngspice through d_cosim and Verilator, and every figure below comes from simulations of the
schematic. Nothing is drawn yet.

## Block diagram

```
 sel rst                      vdd (2.7 to 3.6 V)                        vdd_core (1.2 V)
  |   |                                                                        |
 [pixel 3T]--+-- bit line: 2 pF wire + 255 off select devices                  |
             |                                                                 |
             +--[sink: w 20 um, l 4 um]<-- gate: vbias, or vdd for a pulse after sel falls
             |        +-- trim path: cascode --> PMOS mirror, less Iu/2 --> test_sense
             +--shs--[0.5 pF cap_cmim]--[PMOS follower]--> out_signal (1 pF ADC load)
             +--shr--[0.5 pF cap_cmim]--[PMOS follower]--> out_reset  (1 pF ADC load)

 [bias: weak-inversion beta multiplier on rppd + start-up]
        +--[5-bit DAC, Iu (32 + code)]--[vbias diode, 8/4/2/1 segments]--> vbias
        +--> ibuf (buffers), ihalf (trim path)

 test_ref --[StrongARM comparator, PMOS input]<-- test_sense
                 | decision (vdd_core)      ^ strobe (vdd)
 trim_clk trim_start reset_n code_select code_in[4:0] --> [trim search, SystemVerilog]
                 | code[4:0], trim_mode, strobe --> level shifters --> DAC, trim path
                 +--> code[4:0], trim_error
 bias_range[1:0] --> level shifters --> vbias diode segments
```

## Results

The table gives every row of the specification, with its limit and the figure at each corner where it was
run. All figures are from the schematic (transistors, with estimated wire loads), produced by `signoff run
signoff/butcolumn.toml`, and the last column names the bench that prints each one. Corners: typical (tt,
3.3 V, 27 C), slow_cold (ss, 2.7 V, -20 C, wcs), slow_hot (ss, 2.7 V, 70 C, wcs), fast_hot (ff, 3.6 V, 70 C,
bcs). Mismatch runs use fixed seeds.

| row | limit | typical | slow_cold | slow_hot | fast_hot | mismatch (fixed seeds) | bench |
|---|---|---|---|---|---|---|---|
| readout time, select to line within 0.25 mV, trimmed 2 uA | at most 1.2 us | 0.400 | 0.373 | 0.503 | 0.414 | 0.370 to 0.378 (10 at slow_cold) | column |
| linear differential swing, 2.7 V, slow, -20 C | at least 0.3 V | | 0.785 | | | 0.780 to 0.792 (10 at slow_cold) | column |
| gain, held output over a 200 mV photodiode drop (function_typical, function) | 0.7 to 1.0 | 0.836 | 0.807 | 0.789 | 0.848 | | column |
| column bias after trim | 1.9 to 2.1 uA | 2.016 | 1.964 | 1.983 | 2.031 | 1.947 to 1.997 (10 at slow_cold) | column |
| trim code monotonic, smallest step over mean step | at least 0% | 99.8 | 99.8 | 99.8 | 99.8 | 74.9 to 97.3 (30 at slow_cold) | dac |
| sink current between reads | at most 10 nA | 0.012 | 0.004 | 0.069 | 0.94 | | column |
| bias start-up after a 10 us ramp | at most 5 us | 0.65 | 1.83 | 1.12 | 0.53 | | startup |
| self-biased loop, peak return ratio | at most 0.9 | 0.396 | 0.401 | 0.391 | 0.395 | | bias_loop |
| column offset sigma after sampling, before trim | at most 3 mV | | | | | 1.11 (30 at typical) | offset |
| column power, mean over a 10 us row | at most 160 uW | 86.6 | | | | | column |
| model readout time against transistors, 1, 2, 4, 8 uA and each corner | within 15% | unmet, the model is not built | | | | | model |
| trim logic bench, reset test, flow slack and routing | no failure, no unknown output, no negative slack, no violation | unmet, not built | | | | | logic, flow |
| stretch: read noise, estimate from .noise with reset and sampled kT/C added | at most 450 uV | 433 | | | | | noise |
| stretch: readout energy per row at 2 uA over 8 uA (model) | below 1 | unmet, the model is not built | | | | | model |
| level shifter, slowest edge, vdd 3.6 V with vdd_core 1.08 V (own row) | at most 100 ns | | | | | 2.06 to 2.14 (10 at slow_cold, vdd 3.6 V) | level_shift |
| sink current after a power cycle on the stored code, no tester (own row) | 1.9 to 2.1 uA | 2.014 | 1.963 | 1.982 | 2.029 | | column |

The figures in the table come from one `signoff run signoff/butcolumn.toml` on the schematic, made by
`.ci/run` on a fresh clone, which ended SIGNOFF OPEN. The column bench's swing is given at slow_cold, the
row's corner. At the other corners the incremental gain had not fallen 10% at the brightest exposure (a
1.15 V drop), so only lower bounds are known there: 1.00 V at typical, 0.87 V at slow_hot and 1.10 V at
fast_hot.

### Reported figures

These figures have no limit. Each comes from the bench named, on the schematic.

| figure | typical | slow_cold | slow_hot | fast_hot | bench |
|---|---|---|---|---|---|
| code found by the search | 10 | 22 | 10 | 1 | column |
| code nearest 2 uA, sink drain at 1.1 V | 10 | 23 | 10 | 1 | dac |
| untrimmed sink current at code 11 (uA) | 2.040 | 1.577 | 2.036 | 2.594 | dac |
| untrimmed sink current at code 11, 30 mismatch samples (uA) | | 1.456 to 1.631 | | | dac |
| sink current at code 11 on range 00, 01, 10, 11 (uA) | 1.02, 2.04, 4.06, 8.10 | 0.79, 1.58, 3.14, 6.26 | 1.02, 2.04, 4.06, 8.09 | 1.30, 2.59, 5.17, 10.29 | dac |
| drift of the 27 C code to -20 C and to 70 C (%) | -12.9, +12.0 | -13.1, +12.1 | -13.1, +12.1 | -12.7, +11.8 | dac |
| lag, first-frame error after a step from dark to 200 mV (%) | 33.7 | 18.9 | 23.4 | 48.9 | column |
| vbias within 0.3 mV after sel rises (us) | 0.128 | 0.125 | 0.146 | 0.143 | column |
| largest gate voltage across the select, sampling and sink gate oxide (V) | 3.31 | 2.71 | 2.71 | 3.61 | column |
| time above 3.3 V on those gates, per row (us) | 0.04 | 0 | 0 | 0.32 | column |
| vdd across the trim path's pull-off gates, and time above 3.3 V (V, us) | 3.3, 0 | 2.7, 0 | 2.7, 0 | 3.6, 25.8 of 35 | startup |

The range and static-stress figures come from `signoff sim` runs of the dac and startup benches at the four
corners, with the same circuits and benches as the sign-off run. At slow_cold the search ends one code below
the dac bench's nearest code, because the trim path reads the sink slightly higher than a read at the dark
line level does. The trimmed current there is 1.8% low, inside the 5% limit. Soft reset gives the large lag figures. A single
frame after a step reads low by that share, and steady exposures read correctly.

A row marked unmet is also listed, with its reason, in signoff/pending, which CI prints.

## Open items

The pending list in signoff/pending holds every row and part that is not met or not built: the real-number
model and its rows, the logic bench, reset test and flow of the trim search, the layout with its DRC, LVS and
extraction, the kit-rule scripts, the datasheet's area, the faults that need those parts, and the runs of each
block at the crossings of the ranges. These design items are open as well:

- Gate oxide at 3.6 V. The level shifters' PMOS, the comparator's strobe inverter and shift-down PMOS, and the
  sink's gate switch and trim-path pull-off devices hold vdd across their oxide whenever they are idle, which
  exceeds the kit's 3.3 V at the fast_hot supply.
- The buffers' reference is a copy of the untrimmed core current, which the dac bench's untrimmed_ua puts at
  0.77 and 1.27 times its typical value at slow_cold and fast_hot, so each follower's nominal 8 uA becomes
  about 6.2 and 10.2 uA there.
- The trim range is used up at fast_hot. There the search ends at code 1, and a 30-sample mismatch run of the
  dac bench at that corner (`signoff sim signoff/butcolumn.toml dac --corner fast_hot --samples 30`) gave
  untrimmed currents of 2.45 to 2.66 uA and nearest codes 0 to 3. Code 0 carries 32/43 of the code 11 current,
  which works out to about 1.98 uA in the worst sample, so the trim still reaches 2 uA there, but no margin is
  left below it.
- The offset bench reads only two rows, so its dark output carries a soft-reset lag of about 12 mV in its
  mean. The row judges the sigma, which the lag does not affect.
- The noise bench's operating point comes from ngspice's transient fallback, because the reset hold node
  floats while its switch is open. signoff prints a note for it.

## Run times

One column run at slow_cold takes about 5 minutes on one core. `.ci/run` on a fresh clone took 17.9 minutes
on 8 cores (138 CPU-minutes, nearly all of it in `signoff run`), so a 2-core machine needs about an hour.

## Using it

On a fresh machine with the tools below on PATH, the kit under `$PDK_ROOT` and `pip install numpy pytest`
done (`.ci/run` does all of this):

| command | what it does |
|---|---|
| `make column` | builds the logic library and runs the whole column at the typical corner (`CORNER=slow_cold` for another) |
| `make test` | builds everything, runs the measurement scripts' tests and then `signoff run` on every configuration in signoff/ |
| `make trim` | steps the tester's trim sequence at one corner and prints the code and test_sense in each trim_clk period |

The project needs `signoff`, its sign-off tool, which judges every row against the locked limits. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. While rows or parts stand in signoff/pending the
verdict is `SIGNOFF OPEN`. Other tools used: ngspice 45 with the kit's OSDI models, Verilator (through
ngspice's vlnggen script), Python 3 with NumPy and pytest, and GNU make.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| vdd, vss | supply | 2.7 to 3.6 V | analog supply and ground |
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
| trim_error | out | vdd_core | the search ended at code 0 or 31 still on the wrong side |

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

The held differential output is out_reset less out_signal. Soft reset leaves a lag: the first frame after a
step from dark to a 200 mV exposure reads low by the lag_pct figure in the results, and steady exposures read
correctly.

## Trim procedure

The tester holds 250 kohm in parallel with its probe capacitance (5 pF) from test_sense to ground, and
0.5 V on test_ref, with sel low and bias_range at 01. It releases reset_n, raises trim_start and gives seven
periods of trim_clk at 25 us. The first period turns the trim path on, which copies the sink's own current,
less half a DAC step, into test_sense while a cascode holds the sink drain near its read level. Each of the
next five periods sets one trial bit, MSB first, on the rising edge, strobes the comparator on the falling
edge and registers its decision on the next rising edge, so the search ends at the code nearest 2 uA. The
code then holds on code[4:0], trim_mode falls, and the tester reads the code for the chip to store. After
reset the search register holds code 11, the nominal code. At power-up in the field, the stored code is put
on code_in[4:0] and code_select is held high, which drives the DAC from it with no clock. trim_error rises
when the search ends at code 0 or 31 with its last decision still on the wrong side, which is what an open
or shorted test pin gives.

## Files

| path | contents |
|---|---|
| spice/ | one hand-written subcircuit a block: pixel, sink, bias, sampler, comparator, level_shift, and the top, column |
| rtl/ | trim_search.sv, and trim_search_cosim.sv, its one-vector wrapper for d_cosim |
| benches/ | ngspice decks, one a bench. The column and trim benches share column_fixture.inc (supplies, tester, drivers, loads). column_timing.py is the column bench's timeline, gen_column_stimulus.py writes its clocks (column_stimulus.inc) from it, and column_post.py measures its waveforms |
| signoff/ | the configuration, the locked limits (a copy, never edited) and the pending list |
| tests/ | tests of the measurement scripts (cases/ holds their inputs) and the planted faults (faults/) |
| doc/ | design review table and the log of design failures |
