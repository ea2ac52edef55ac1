# butcolumn

butcolumn is the column readout of a 3T pixel array in IHP SG13G2, built on sg13_hv devices for a 2.7 to
3.6 V supply over -20 to 70 C, for battery-powered capsule and wearable imagers. Each read starts from a bit
line that the column sink has pulled to ground, so the selected pixel's follower charges the line up to its
final level with its own large-signal current. The sink runs at a low, trimmed 2 uA for power
and swing, with the readout far inside its limit. A delta-reset sampling pair holds the signal and reset
levels for a column ADC, and an on-chip successive-approximation search trims the sink current against a
tester's resistor and reference.

```
 selected pixel --> bit line (2 pF) --+--> sink: long-L NMOS, trimmed 2 uA, gate pulsed to vdd after sel falls
                                      +--> sampler: shs, shr on 0.5 pF --> PMOS followers --> out_signal, out_reset
 bias: beta multiplier on rppd, 5-bit DAC --> vbias (8/4/2/1 diode segments) --> sink gate
 sink copy --> test_sense (tester 250 kohm) --> StrongARM against test_ref (0.5 V) --> SAR search, 1.2 V logic
 code[4:0], bias_range[1:0] --> level shifters --> DAC, vbias segments
```

The circuits are hand-written SPICE on the kit's devices, and the trim search is synthesisable SystemVerilog
co-simulated in ngspice through d_cosim and Verilator. The pixel, the sink, the sampling pair with its
buffers, the bias with its trim DAC, the comparator and the level shifter are drawn from the kit's PCells,
one klayout.db script a cell, and every row is judged with all six simulated from their extracted layouts
(wiring capacitance). The column macro places them in one strip 80 um wide, with its LEF abstract, and its
own configuration judges the read and the trim search on the macro's flat extraction.

The datasheet, doc/datasheet.rst, is the reference manual: block diagram, ports, operating conditions, row
timing, every row with its figure at each corner, reported figures, layout and area, the trim procedure
and the stored code, voltage stress, soft-reset lag, the noise estimate, the real-number model and the trim
logic's bench and flow.

## Results

Every figure below comes from one run of `.ci/run` on a fresh clone with an empty HOME at commit dc80194,
which ended SIGNOFF PASS for every configuration: butcolumn; column, the drawn macro and column_pair; and
bias, comparator, level_shift, pixel, sampler and sink for the drawn cells. Each figure is the worst over
the four corners (typical, slow_cold, slow_hot, fast_hot) unless the row names one, with all six analog
blocks simulated from their extracted layouts, the measured wiring between them in the column bench, and
the logic's standard-cell buffers from the kit's SPICE. The datasheet gives every row at each corner.

| row | limit | figure | bench |
|---|---|---|---|
| readout time, select to line within 0.25 mV, trimmed 2 uA | at most 1.2 us | 0.549 us (slow_hot); 0.406 to 0.442 us in 10 mismatch samples at slow_cold | column |
| readout time through the whole extracted macro, 2 uA at the nominal code | at most 1.2 us | 0.556 us (slow_hot) | read, signoff/column.toml |
| linear differential swing, 2.7 V, slow, -20 C | at least 0.3 V | 0.780 V; 0.776 to 0.791 V in 10 mismatch samples | column |
| gain over a 200 mV photodiode drop | 0.7 to 1.0 | 0.790 (slow_hot) to 0.848 (fast_hot) | column |
| column bias after trim | 1.9 to 2.1 uA | 1.991 to 2.026 uA; 1.962 to 2.013 uA in 10 mismatch samples at slow_cold | column |
| trim code monotonic, smallest step over mean step | at least 0% | 99.9%; 70.3% in 30 mismatch samples at slow_cold | dac |
| sink current between reads | at most 10 nA | 2.63 nA (slow_hot) | column |
| bias start-up after a 10 us ramp | at most 5 us | 2.17 us (slow_cold) | startup |
| self-biased loop, peak return ratio | at most 0.9 | 0.401 | bias_loop |
| offset sigma after sampling, before trim, 30 samples at typical | at most 3 mV | 1.03 mV | offset |
| column power, mean over a 10 us row, typical | at most 160 uW | 65.7 uW | column |
| model readout against transistors at 2 uA | within 15% | 7.7 to 8.8% | model |
| model readout against transistors at 1, 2, 4, 8 uA, typical | within 15% | 8.4% | model |
| trim logic bench, 8079 cases | no failure | 0 | logic |
| reset test in Icarus | no unknown output | 0 | logic |
| setup and hold slack, slow and fast libraries, 5% derate | at least 0 ns | 1759 ns and 0.180 ns | flow |
| routing and DRC violations | none | 0 | flow |
| stretch: read noise, estimate from .noise with reset and sampled kT/C | at most 450 uV | 432 uV | noise |
| stretch: energy per row at 2 uA over 8 uA (model), typical | below 1 | 0.304 | model |

The project's own rows (stored-code bias, bias in the 200 mV read, buffer and bias supply currents, the
code's reach, bias after trim in mismatch, the level shifters at crossed supplies, the sink current on
each range, the 8 uA read against the 4 uA read at 0.969, the comparator's offsets, and the trim search on
the macro's flat extraction at 1.991 to 2.026 uA) are all met, and are in the datasheet. The five planted
faults are caught: a cut start-up path by the startup row (14.7 to 25 us), the sink's source drawn to vss
by LVS, a strobe on the wrong phase of trim_clk by the logic bench (8078 misses), the sink's one-shot firing
at sel rise by the model's agreement at 2 uA (30.7 to 42.0% over the corners, model bench, every block
extracted), and a per-column code line drawn to both side edges by column_pair's LVS.

The column macro is a strip 80.0 um wide and 292.5 um tall (23,400 um2) with its LEF abstract, and its
routed trim logic is a block 78 um wide (6,672 um2) that stands below it. With one pixel the column takes
30,106 um2.

## Run times

`.ci/run` on a fresh clone at dc80194: `make test` ran for 21.9 minutes on 8 cores and used 136.5
CPU-minutes (135.5 user, 1.0 system), inside the 30 minutes and 150 CPU-minutes aimed at (139.6 at
2e135a3, whose design and benches are the same). The run before
the macro's configuration was added, at 8d9f2b5, took 22.5 minutes and 134.5 CPU-minutes (153 at b26d137,
157 at 5298016, 185 at b7fc166). At 136.5 CPU-minutes a machine with 2 cores needs at least 69 minutes,
inside CI's 120; no run was made on 2 cores. The column bench is most of it, 14 runs of about 4 minutes
each unloaded (typical); each trim run takes about 1.4 minutes, each dac run about 14 s, each offset run
about 15 s and the model bench about 2 minutes at typical.

## Open items

The pending list, signoff/pending, which CI prints, holds one tool item: the extraction leaves the sink
delay resistor's body as a floating node. These properties of the design are stated in the datasheet:

- Gate oxide at 3.6 V. Many devices hold the whole supply across their oxide at the top of the supply
  range, above the kit's 3.3 V rating; the datasheet lists them by block with their exposure.
- The code found at 27 C drifts by about -13% at -20 C and +12% at 70 C, because the reference is PTAT.
- Soft-reset lag of 18 to 44% in the first frame after a step from dark to 200 mV.

## Using it

On a fresh machine with the tools below on PATH, the kit under `$PDK_ROOT`, OpenROAD-flow-scripts under
`$FLOW_HOME` and `pip install numpy pytest klayout` done (`.ci/run` does all of this):

| command | what it does |
|---|---|
| `make test` | builds everything, draws the layout, runs the scripts' and the model's tests and the kit-rule script, then `signoff run` on every configuration in signoff/ (the test command of CI) |
| `make column` | runs the whole column at the typical corner (`CORNER=slow_cold` for another) |
| `make trim` | steps the tester's trim sequence at one corner and prints the code, test_sense and decision in each trim_clk period, and the sink current in a dark read after it |
| `make trim-ends` | runs the trim bench at typical with tester resistors that put the nearest code at 0, below 0, 31 and above 31 |
| `make logic` | runs the trim search's logic bench and reset test in Icarus |
| `make flow` | runs the trim search through the kit's OpenROAD flow and times it at the slow and fast libraries |
| `make model-records` | runs the model records outside CI: readout and bias over temperature with the 27 C code, and the transfer over the whole swing (build/records) |
| `make layout` | draws the six analog blocks, the column macro that places them and column_pair into build/gds, and the macro's LEF into build/lef |
| `make kit-rules` | measures LU.b and the wide-metal spacing rules on the drawn cells, the macro and the pair |
| `make plots` | writes the datasheet's plots and results tables from the last signoff run in build/signoff (needs matplotlib; `RUN=...` names the run) |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges (crossings/crossings.toml, outside CI) |

The project needs `signoff`, its sign-off tool, which judges every row against the locked limits. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. Other tools used: ngspice 45 with the kit's OSDI
models, Verilator (through ngspice's vlnggen script), Icarus Verilog, Yosys and OpenROAD with
OpenROAD-flow-scripts, KLayout, Magic and netgen (for signoff's checks), Python 3 with NumPy, pytest and the
klayout module, and GNU make.

## Files

| path | contents |
|---|---|
| spice/ | one hand-written subcircuit a block: pixel, sink, bias, sampler, comparator, level_shift, the analog macro, column (sink, sampler, bias, comparator and ten level shifters), and column_pair, two macros abutted |
| rtl/ | trim_search.sv, and trim_search_cosim.sv, its one-vector wrapper for d_cosim |
| model/ | column_read.sv, the real-number model of a column read, with its stimulus, fitting and Icarus runner; trim_path.sv, the real-number model of the trim path, tester and comparator; records.toml and records.py, the model records outside CI |
| tb/ | the trim search's self-checking bench and its reset test, in Icarus |
| flow/ | the trim search's OpenROAD flow: configuration, SDC, the kit's track and routing settings, run_flow.py and judge.tcl |
| layout/ | one klayout.db script a drawn cell (pixel.py, sink.py, sampler.py, bias.py, comparator.py, level_shift.py, and column.py, which places the blocks into the macro and writes its LEF, and column_pair.py) over the shared drawing helpers in drawing.py, and kit_rules.py, the measurement of LU.b and the wide-metal spacing rules |
| benches/ | ngspice decks, one a bench. The column and trim benches share column_fixture.inc, the bench top around the macro (pixel, other rows, bit line wire, co-simulated trim logic with its buffers, supplies, tester, drivers, loads), and the column bench adds the wire loads between the macro's blocks (column_wiring.inc). column_timing.py is the column bench's timeline, gen_column_stimulus.py writes its clocks (column_stimulus.inc) from it, and column_post.py measures its waveforms. read.sp is the drawn pixel's and sink's one-row read through the macro. model_bench.py and model_*.sp are the model bench, logic_bench.py the logic bench's runner |
| signoff/ | the configurations (butcolumn; bias, comparator, level_shift, pixel, sampler and sink for the drawn cells; column for the drawn macro and column_pair), the locked limits (copies, never edited) and the pending list |
| crossings/ | the configuration of the crossings of the ranges, run outside CI |
| tests/ | tests of the measurement scripts (cases/ holds their inputs) and the planted faults (faults/) |
| doc/ | the datasheet with its generated results tables (results.py), plots (plots.py, plot_layout.py), the design review table, the crossings and the log of design failures |
