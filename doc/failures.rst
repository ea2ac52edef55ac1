Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was made.

Logic input buffers wired backwards
-----------------------------------

The trim search never left code 11 in the first column run. The standard-cell buffers between the logic
pins and the co-simulated logic had been instantiated input first, but the kit's cells take the output
first (``X A VDD VSS``), so each buffer drove the pin and the logic's input sat near mid-rail. The input
buffers were rewired output first.

Pin voltage read inside the comparator's kickback
-------------------------------------------------

The trim bench printed test_sense 2 us after each strobe, where the comparator's kickback (about 37 mV,
decaying with the pin's 1.3 us time constant) still added several millivolts, so a correct decision looked
wrong. test_sense is now sampled 0.2 us before each strobe.

Comparator decision alternating across a 2.6 mV band
----------------------------------------------------

A NOR latch loaded the two StrongARM outputs differently depending on the state it held, and a strong tail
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
