Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was made.

Logic input buffers wired backwards
-----------------------------------

The trim search never left code 11 in the first run of the trim bench at typical (schematic). The standard-cell buffers between the logic
pins and the co-simulated logic had been instantiated input first, but the kit's cells take the output
first (``X A VDD VSS``), so each buffer drove the pin and the logic's input sat near mid-rail. The input
buffers were rewired output first.

Pin voltage read inside the comparator's kickback
-------------------------------------------------

The trim bench (typical, schematic) printed test_sense 2 us after each strobe, where the comparator's kickback (about 37 mV,
decaying with the pin's 1.3 us time constant) still added several millivolts, so a correct decision looked
wrong. test_sense is now sampled 0.2 us before each strobe.

Comparator decision alternating across a 2.6 mV band
----------------------------------------------------

In a comparator test deck at typical (schematic), a NOR latch loaded the two StrongARM outputs differently depending on the state it held, and a strong tail
device kicked the 250 kohm pin by about 12 mV before the decision. Inverters now buffer both outputs into a
NAND latch, and the tail is a weak 1 um by 6 um device.

Co-simulated logic starting at code 0
-------------------------------------

A d_cosim model held in reset from time zero started at code 0 instead of 11, because Verilator starts
registers at zero and sees no falling edge on reset_n. Every register now resets to zero and the code is
stored as its difference from code 11, which also avoids set flip-flops in the library.

Level shifter bench passing on a dead stimulus
----------------------------------------------

With no input edge, both crossings defaulted to the end of the window and the bench printed a delay of 0 ns.
A missing input edge now falls back to its scheduled time, so a stuck output prints a delay that fails the
row.

Expression errors from a parameter named ln
-------------------------------------------

A scratch deck with ``.param ln=...`` stopped with formula errors inside the kit's MOS subcircuits, because
the name hides ngspice's ``ln()`` function. No deck of the project uses that name.

DAC unit current 20% off the reference
--------------------------------------

In the dac bench at typical (schematic), narrow 0.5 um DAC units carried more current per W/L than a wide reference diode, so the unit current came
out about 20% away from its design value. The reference diode and its mirror are now built from 22 fingers
of the 0.5 um unit.

Buffer reference current 15% high
---------------------------------

In a DC run of the bias at typical (schematic), at l of 2.5 um the ibuf copy, whose drain sits near 2.5 V against the diode's 0.55 V, gained 15% from
drain-induced barrier lowering. The NMOS pair and the copy are now 5 um long, which leaves +4%.

Startup bench passing on an empty bias
--------------------------------------

In the startup bench at typical (schematic), with no bias circuit, vbias floated and the sink drew 25 uA, which settled quickly and passed the row. The
bench now requires the final sink current to lie between 0.5 and 5 uA and otherwise prints the time left in
the run.

Trim level far from the read level
----------------------------------

With the trim cascode holding the sink drain at 0.4 to 0.62 V, the sink's output conductance made the current
during a read up to 4.3% higher (sink test deck, fast_hot, schematic) than the trimmed value at fast_hot, because the dark line sits at 0.9 to
1.8 V. The cascode bias now comes from two stacked diodes carrying Iu/2, which hold the drain at 0.9 to
1.35 V, and the worst difference between trim and read is about 2%.

Buffer noise too high
---------------------

The followers' current sources made about as much noise as the followers themselves (133 uV at the held
outputs, noise bench at typical, schematic). The source unit is now 1.5 um by 6 um and the followers 16 um by 2 um, giving 121 uV.

Noise bench at the wrong operating point
----------------------------------------

In the noise bench at typical (schematic), holding the photodiode through 1 Tohm or 1 Gohm left the operating point unconverged, with the photodiode at
0.86 V instead of 2.39 V, so the noise was taken at the wrong point with no error. The photodiode is now held
through a noiseless 1 Mohm resistor and the bench prints the dark level it used.

Photocurrent during the reset sample
------------------------------------

The first column bench exposed the photodiode from 4.5 us to 9.5 us of each row, while shr tracked the reset
level until 7.2 us, so the reset sample already held half of the next exposure. Gain read 1.06 and lag 54% (column bench,
typical, schematic).
The exposure now runs from 7.4 us to 9.9 us, after the reset level is held.

Column bench limited to 20 ns steps
-----------------------------------

ngspice limits the step to the print step when no maximum is given, so the column bench took 20 ns steps
through the quiet parts of the trim and each row, and a run at typical took 12 minutes. With a 50 ns maximum step and
a staircase of nine exposures a run took about 5.5 minutes (column bench, typical and slow_cold, schematic).

Exposures short of their nominal drop
-------------------------------------

The column bench sized each photocurrent for the photodiode's 20 fF alone, but the pd node also carries the
follower's gate and the reset device's junction, about 7 fF more. Every exposure dropped the photodiode by
only 71 to 77% of its nominal value (column bench, slow_cold and typical, schematic), so the mid-range point sat near 145 mV instead of 200 mV and the
staircase stopped before the knee of the transfer. The photocurrents are now sized for 27 fF, and a 1150 mV
step was added so that the knee is crossed at slow_cold.

Other rows' select loads drawn at half size
-------------------------------------------

The column top modelled the 255 other rows' off select devices at w of 1 um, while the pixel's select device
is 2 um wide, so the bit line carried only half of the other rows' select junctions and overlap. The load
now uses the pixel's select geometry. The readout figures in the README come from runs after the fix.

Sink current read with the one-shot's charge
--------------------------------------------

With the sink's whole ground on its own pin, the column bench read 708 nA between reads (typical,
schematic) against a 10 nA limit. The pin also carried the one-shot's delay capacitor, 1 pF charged from vdd
through 396 kohm after every sel fall, which was still charging in the idle window. The sink device's
source now has a pin of its own, and only the sink current is read there.

Device probes lost in extraction
--------------------------------

The column, offset and noise benches read the sink current from the device probe
``@n.xsink.xsink.nsg13_hv_nmos[ids]``, which does not exist once the sink is simulated from its extracted
layout, where devices are renumbered. ngspice's ``.probe`` on a nested instance's pin did not work either.
The benches now read the current through meters on the sink's source pin and on the bias's and buffers'
supply pins.

Noise operating point on a floating hold node
---------------------------------------------

The noise bench's operating point failed gmin and source stepping and came from the transient fallback
(typical, schematic). Operating points of the same deck converged with shr high or with the sampler removed,
so the cause was hold_r floating on its off switch. A 1e12 ohm shunt on every node now gives it a DC path,
and the noise figures moved by under 0.03%.

Buffers over their budget at fast_hot
-------------------------------------

With a 0.5 uA reference the column bench gave 8.68 uA for each buffer at fast_hot (schematic), over the
8 uA budget, because the reference copies the untrimmed core current, which is 1.28 times typical there.
The reference is now 0.425 uA.

Model without the sink gate's kick
----------------------------------

The first real-number model held the sink current constant through the read and missed the transistor
readout by -7.7, -16.5, -43 and -69% at 1, 2, 4 and 8 uA (model bench, typical, extracted core). The line's
rise lifts vbias through the sink's gate-drain capacitance, mostly while the sink leaves triode, and vbias
then relaxes with 38 to 126 ns from range 00 to 11, slower than the line's own tail at 4 and 8 uA. The
model now carries the sink gate's change, with its coupling and time constant fitted from the line's AC
response, and the photodiode's bootstrap through the follower's gate capacitance (about 0.155 of a line
step).

Sink gate pole fitted over too wide a band
------------------------------------------

Fitting the sink gate's one-pole response from 100 kHz to 100 MHz gave 45 ns instead of 64 ns at 2 uA,
because of parasitic poles above 10 MHz, and the model then missed by -12 and -14% at 4 and 8 uA (model
bench, typical, extracted core). The fit now uses the band below 10 MHz, and the errors there are +0.9 and +0.1%.

Transient operating points in the model's line deck
---------------------------------------------------

The line deck's operating point fell back to a transient one and left the photodiode at 0.85 V instead of
2.42 V (model bench, typical, extracted core). The line, sink and ranges decks now have a 1e12 ohm shunt on every node and
more iterations, and the model bench fails any deck whose operating point falls back to a transient.

Logic bench expecting the nearest code
--------------------------------------

The logic bench first expected the code nearest 2 uA, give or take one code within the comparator
offset's share of a step. Two cases missed: a unit current 0.94 times typical with the MSB step 4 sigma
low (0.33 units) and a +6 mV offset ended at code 16 where code 14 is nearest, 2.2% high. The search was
right for the comparisons it made. The trim path subtracts half a nominal unit, not half the actual step,
so with a short MSB step the comparison point lies away from the midpoint, and the offset moves it
further. The bench now expects the result of a correct search on the comparator's own threshold, which is
exact for any monotonic DAC, and prints the distance from the nearest code as a note. The 2.2% stays
inside the 5% of the bias rows.

Stored code timed against the strobe
------------------------------------

The first run of the trim search through the OpenROAD flow stopped in hold repair (RSZ-0060, 120 buffers,
about -110 ns on code[*]). The static path from code_in to code was launched by the tester's falling edge
and checked against the strobe's rise with the comparator's 110 ns hold. The strobe is held off while
code_select is high, and code_select changes only outside a search, so the paths from code_select and
code_in to the strobe-timed outputs are false paths.

Strobe latency through the gating register
------------------------------------------

With a plain inverted generated clock on the strobe port, OpenSTA gave the strobe 1.50 ns of late latency
at the slow corner, traced through trial_active's register. Defined as a combinational generated clock, it
has 0.84 ns.

vbias relaxation setting the readout on the higher ranges
---------------------------------------------------------

With the unused vbias diode segments' gates left on vbias, the line's kick at each read met about 480 um2 of
gate on every range, and vbias relaxed with 63, 89 and 126 ns on ranges 01, 10 and 11 (model bench, typical,
schematic bias). The read then took 0.454, 0.448 and 0.589 us at 2, 4 and 8 uA, so the highest current was
not the fastest. Each switched segment group now has its own gate node, passed to vbias only while the group
is in use and pulled to vss otherwise. vbias relaxes with 38, 40 and 47 ns, and the reads take 0.428, 0.315
and 0.300 us (read deck at the corner's nearest code on each range, typical, schematic bias, extracted pixel,
sink and sampler).

Comparator offset bench stopping at fast_hot
--------------------------------------------

With a 2 ns strobe edge from its 1 kohm driver, the comparator offset bench stopped at the first strobe at
fast_hot with a time step too small on the reference pin (extracted comparator), while the other corners ran.
The strobe now has 10 ns edges, near the level shifter's own output edge in the column, and every corner
runs.

Model line deck falling back to a transient operating point at fast_hot
-----------------------------------------------------------------------

With every block extracted, the model bench's line deck at fast_hot fell back to a transient operating point
on ranges 01 and 11 and the bench stopped, so the model rows went unmeasured there (CI run at ba7601d). An
unused diode segment's drain now floats between its open switch and its off device, and so does the middle
of an open pair of switches. Node sets on those nodes did not help. The deck's shunt on every node is now
1e10 ohm instead of 1e12 ohm, which takes about 50 pA from vbias, and the operating point converges on every
range (model bench, fast_hot, extracted cells).

Model bench stopping on its own readout cross-check under the gate_return fault
-------------------------------------------------------------------------------

The model bench measured each transistor read twice, once in the read deck's control section and once from
its waveform in Python, and stopped when the two disagreed by more than 1 ns. Under the gate_return fault the
line's shape changed and the two gave 0.8844 and 0.8794 us at typical (every block extracted), so the fault
ended in an error instead of a missed row. The readout and the line's swing are now measured once, from the
waveform. With the fault the model's error at 2 uA is 52% at typical (model bench, every block extracted),
and without it every figure of the bench is unchanged.

Column readout read short at a 50 ns time step
----------------------------------------------

With the column bench's step capped at 50 ns, gear integration let the line settle a few tenths of a
millivolt too fast in the tail that the 0.25 mV band judges, and the readout came out 8% short. At slow_hot
(every block extracted) the worst dark read gave 0.510 us at a 50 ns cap, 0.555 us at 10 ns and 0.556 us at
8 ns, and a 1 us cap with no other control gave 0.504 us. The column bench now holds the step near 8 ns for
1.3 us from each sel rise with a 2 MHz tone on an isolated capacitor, and caps it at 1 us elsewhere. The
readout went from 0.513, 0.390, 0.512 and 0.503 us to 0.515, 0.412, 0.554 and 0.508 us at typical,
slow_cold, slow_hot and fast_hot (column bench, signoff runs at 409d464 and the CI run at b7fc166). The model
bench's read deck ran at a 5 ns cap over its whole 25 us row. It now holds the step near 4 ns with an 8 MHz
tone from 0.1 us before sel rises and caps it at 20 ns before that, in a third of the time points. Its
transistor readouts moved from 0.6555, 0.4305, 0.3267 and 0.3180 us to 0.6543, 0.4328, 0.3248 and 0.3172 us
at 1, 2, 4 and 8 uA, within the 4 to 5 ns spacing of the points that the readout is taken from, and the
model's signed errors from 7.10, 8.97, 5.57 and 5.12% to 7.27, 8.38, 6.18 and 5.38% (model bench, typical,
every block extracted, at b26d137 and with the tone).

Offset held level drifting with the time step
---------------------------------------------

The held outputs droop through the sampling switches while they wait to be read, and the offset bench's
dark offset at typical (every block extracted) read 11.311 mV at a 5 ns step cap, 11.267 mV at 20 ns,
11.197 mV at 50 ns and 10.755 mV at 1 us. The bench now caps the step at 20 ns, which runs four times faster
than at 5 ns and moves the offset by 0.04 to 0.07 mV (typical and six mismatch samples, CI run at
b7fc166 against reruns at 5 ns), against a mismatch sigma of 1.68 mV.

Operating points of the bias through gmin stepping
--------------------------------------------------

Newton's method alone did not converge on the bias from a cold start, nor in a code sweep from the
previous code's solution, so every operating point and nearly every point of the dac bench's code sweep
ended in gmin stepping after its own failed iterations. The dac bench took
about 350 iterations a point, 24,600 in all (typical, every block extracted). The dac and model decks now
go straight to gmin stepping (``.option noopiter``), and the dac bench finds the 27 C code by bisection on
the monotonic DAC in five to seven operating points instead of a second 32-code sweep. The dac bench runs in
19 s instead of 36 s with the same figures, and the model's line deck in 7 s instead of 54 s with the same
waveform to 1 part in 10^6 (typical, every block extracted).

Stress time per row following the staircase's length
----------------------------------------------------

The column bench's stress_over_us_per_row is the time that a sel-level clock spends more than 3.3 V across a
device's oxide, over every row of the staircase, divided by the number of rows. With the staircase cut from
31 to 21 rows the dark and bright rows weigh differently, and the figure moved from 0.271 to 0.301 us a row at
typical and from 0.319 to 0.376 us at fast_hot (column bench, every block extracted), with the peak voltage
unchanged. It is reported, and no row judges it.

Comparator offset bench stopping at a strobe with a coarse step
---------------------------------------------------------------

With its step capped at 1 us instead of 10 ns, the comparator offset bench stopped with a time step too
small on the reference pin at the first strobe of one trial, at typical and in one of 30 mismatch samples
(CI run at ed63d7a, drawn comparator), and a 100 ns cap still stopped that sample. The cap is back at 10 ns,
where every run of the last CI before the change completed.

Truncation error tightened for the whole run by the co-simulated logic
----------------------------------------------------------------------

ngspice lowers trtol from 7 to 1 for the whole circuit whenever it holds an XSPICE device, and the column and
trim benches hold the co-simulated trim logic and its bridges, so they took about twice the points of the same
circuit without them. At trtol 7 throughout, the trim bench gave the same codes, test_sense within 0.01 mV and
the sink current within 0.01% in 51 s instead of 84 s, but the column bench read the dark line 7.5 mV high,
the lag 34.6% instead of 30.3% and the gain 0.5% high (typical, every block extracted): the photodiode's hard
reset from its power-up level ends about 10 mV high when the step follows the looser error, and a tone that
held the step near 16 ns across the reset, or near 0.5 ns for its first 80 ns, left 4 mV of it. The column
bench then ran at trtol 7 except from each sel rise to just before sel falls, switched by stopping and
resuming the run, and the trim bench at 7 throughout. Two CI runs then stopped with a time step too small:
at f5c553c the column bench's slow_cold mismatch sample 3 at 4.55 us, in the power-up (it completes at
trtol 1), and at 002c8f5 the trim bench in the comparator's configuration at fast_hot at 100.005 us, at a
trim_clk edge, on the sink's gate node. trtol 7 is therefore kept only where each row's one-shot and
exposure run after its samples are held, which passed every column run of both CIs, and the trim bench
and the rest of the column bench are back at trtol 1. With the trim search at 7 as well, the column's
figures matched the run at trtol 1 throughout within 0.1 mV and 0.1% at typical, slow_hot and fast_hot
(row-shaped bias), except the idle current, a largest leakage value of 0.3 to 4 nA against 10 nA, which
moved by up to 1 nA.

Comparator offset bench at a fixed fine step
--------------------------------------------

The comparator offset bench capped its step at 10 ns over each 28.5 us trial because a coarser cap stopped a
run at a strobe. A 4 MHz tone on an isolated capacitor now holds the step near 10 ns for 0.5 us either side of
each strobe edge and the cap elsewhere is 100 ns, which runs in 11 s instead of 25 s. The 30 mismatch samples
moved by up to 0.085 mV and their sigma from 1.237 to 1.239 mV (typical, drawn comparator, CI run at b7fc166
against a rerun). At typical, caps of 1, 3 and 5 ns with no tone all give 0.006 mV, as the tone with the
100 ns cap does, and the tone with a 1 us cap gives 0.079 mV. A 2 ns cap with no tone gave 49.9 mV, which no
other setting came near; that run was not looked into further.

Model's line deck holding the photodiode 0.69 V low
---------------------------------------------------

The model bench's line deck held the photodiode at vg_read through 1 Gohm, and the shunt of 1e10 ohm on
every node that its operating points needed divided against it, so the capacitance and bootstrap tables
were taken with the follower 0.69 V below its read bias (bootstrap 0.058 instead of 0.163 at typical). The
photodiode is now held through 1 MH, with no drop at DC and over 600 Gohm at 100 kHz, and the deck stops
with an error when the operating point leaves it more than 1 mV from vg_read. The shunt went with the
bias's floating nodes (next entry). The sampler's reset hold node, which has no DC path while shr is low,
then failed the operating point at some line levels, and a 1 Tohm resistor from the line to it gives it
one; against its 0.5 pF it carries nothing above 1 Hz. The model's signed errors at 1, 2, 4 and 8 uA at
typical (model bench, every block extracted) moved from -1.923, -5.458, -8.446 and -12.905% with the old
deck and the row-shaped bias, to +6.379, +6.197, -0.954 and -9.026% with the new deck on the same bias,
and to +6.386, +8.022, +4.991 and +1.552% on the folded bias.

Floating nodes in the bias, and its vbias wiring
------------------------------------------------

The unused vbias diode segments' drains floated between an open drain switch and an off device, and the
middles of open switch pairs floated (gate58_mid on range 11, off2_mid on range 00), at 1e11 to 1e13 ohm to
the rest of the circuit in the extraction at typical. Every segment's drain is now on vbias, its gate on
vss when unused, the five drain switches are gone, and a minimum pull-down holds each pair's middle on the
range where both halves are open; every net of the bias is within 3.4 Mohm of the rest on every range at
every corner (an AC injection at 1 mHz into each net, schematic and extraction). With the drain switches
gone and the row layout unchanged, the 8 uA read slowed from 0.389 to 0.395 us and the model's error
there reached -14.3% at typical; the folded layout removed that.

The row-shaped bias put 180 fF of wiring on vbias, 36.6 fF of it to gate_p and 32.2 fF to ihalf. The
first fold still gave 65.4 fF, with the array's vbias lines on Metal3 and long switch connections. With
vbias on Metal4 straight over its units' drains, on the channel track nearest the switch rows and with a
vss track between it and ihalf, it came to 41.7 fF, 15.1 to vss, 7.6 to vdd, 7.9 to gate_p and 0.3 to
ihalf (signoff extract of the folded bias at e87f3bc). The fold itself met a segment row that slid off the cell, a gate_n
to gate_p short where two Metal4 links' via pads touched, the n-well and thick-oxide rules at the start-up
PMOS and the switch row, Metal1 and Via1 spacing on the vbias track, dummy fingers not dropped by LVS
until their gates were tied to their own strips, and an open range-inverter source; each was fixed in
the script.

8 uA read slower than the 4 uA read on the folded bias
------------------------------------------------------

With vbias at 41.7 fF the reads took 0.3331 us at 4 uA and 0.3398 us at 8 uA (1.020, model bench, typical,
every block extracted), against 0.95 with every block from its schematic. Deleting wiring capacitors from
the bias's extraction, as a diagnosis only, showed that vbias's own wiring and the wiring of the DAC's gate
line gate_p, which the line's kick on vbias reaches through the units' gate-drain capacitance and which
then recovers slowly, both set the gap, and that the DAC's bit lines load vbias through the closed switches:
at code 12 bit3 and bit2 carried 63.8 and 37.0 fF, mostly from neighbouring tracks 0.3 um apart. The
array's gates now join on poly lines under a Metal1 plane tied to vdd, the fixed units fill the two columns
beside the centre so that two vbias spines serve them, and the bit tracks are spread with free tracks
between them. A first candidate with the plane alone gave 1.007, its vbias at 46.4 fF because drain strips
faced the plane at 0.22 um, and a first draw of the plane's gate contacts failed M1.d in nine places. The
kept layout gives 0.3267 and 0.3180 us (0.973), vbias 32.8 fF with 0.34 fF to gate_p, gate_p's coupling to
vbias and the bits almost gone and its capacitance to vdd up from 148 to 191 fF (model bench and signoff
extract, typical, at fa3b803).

Comparator placed upside down in the macro
------------------------------------------

The column macro mirrors the comparator so that its decision output faces the sampler. KLayout's mirror
flag flips y, not x, so the first placement turned the comparator upside down, and the macro script's own
check refused the first via onto it (decision's pad met the comparator's Metal3). The comparator is now
turned half round as well as mirrored, which mirrors it about its vertical axis.

Sink source tap off its strap
-----------------------------

The first vss_sink tap was placed inside the bounding box of the sink's source strap but off its
polygon. Its Metal1 pad stood alone (M1.d, minimum area) and LVS found the sink's source open. The tap now
sits on the strap at the sink's source pin.

Notches at the comparator's inputs
----------------------------------

The vias onto inp and inn landed where each input strap widens at its top, and the via's Metal3 pad and
the widened part left notches of 0.2 um (M3.b, 0.21 um). A Metal3 patch now covers both.

Macro pins past its outline
---------------------------

The bottom and top pin wires were drawn as paths whose end caps reached 0.15 um past the outline, so the
macro's box started at y = -0.15 um and the LEF writer refused it. Those wires now end on the outline.

Couplings in the first wiring of the macro
------------------------------------------

In the first wiring col and test_sense ran side by side in the left channel for 160 um below ihalf's pin,
ibuf ran beside strobe in the bottom channel, and test_sense's branch ran 0.9 um from test_ref. The macro's
extraction gave 8.42 fF from test_sense to col, 5.55 fF from ibuf to strobe_hv and 6.44 fF from test_sense
to test_ref. Below ihalf's pin its track now carries vss, ibuf turns 1.4 um from strobe and test_sense's
branch runs 1.8 um from test_ref, which gave 0, 1.86 and 3.45 fF (signoff extract of signoff/column.toml
at b2dae13 and at dc47a5c).
