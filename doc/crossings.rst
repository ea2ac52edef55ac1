Crossings
=========

The rows are judged at four corners: typical (tt, 3.3 V, 27 C), slow_cold (ss, 2.7 V, -20 C, wcs
passives), slow_hot (ss, 2.7 V, 70 C, wcs) and fast_hot (ff, 3.6 V, 70 C, bcs). The ranges also allow
crossings that no row's corner covers. Each block's shortest bench was run once at each of them, with
``make crossings`` (configuration crossings/crossings.toml, kept outside CI), on the schematic of every block,
at commit 489ea40, with no mismatch.

.. list-table:: Crossings
   :header-rows: 1
   :widths: 14 10 8 8 8 8 8

   * - Crossing
     - Process
     - vdd (V)
     - vdd_core (V)
     - Temperature (C)
     - Passives
     - Why
   * - slow_cold
     - ss
     - 2.7
     - 1.08
     - -20
     - wcs
     - slow and cold, for the benches whose rows run at typical only
   * - fast_hot_low
     - ff
     - 2.7
     - 1.08
     - 70
     - bcs
     - fast and hot at the low supply
   * - typical_bcs
     - tt
     - 3.3
     - 1.2
     - 27
     - bcs
     - typical transistors against best-case passives
   * - slow_cold_bcs
     - ss
     - 2.7
     - 1.08
     - -20
     - bcs
     - slow transistors against best-case passives
   * - fast_hot_wcs
     - ff
     - 3.6
     - 1.32
     - 70
     - wcs
     - fast transistors against worst-case passives

Results
-------

Each figure is the one that the bench printed at that crossing. The limit is the row's where one exists.

.. list-table:: Figures at the crossings (schematic, no mismatch)
   :header-rows: 1
   :widths: 12 22 10 9 9 9 9 9

   * - Block
     - Figure
     - Limit
     - slow_cold
     - fast_hot_low
     - typical_bcs
     - slow_cold_bcs
     - fast_hot_wcs
   * - pixel and sink
     - read: readout time (us)
     - at most 1.2
     - 0.474
     - 0.420
     - 0.389
     - 0.368
     - 0.527
   * - bias
     - startup: start-up after a 10 us ramp (us)
     - at most 5
     - 1.69
     - 0.51
     - 0.57
     - 0.99
     - 0.63
   * - bias
     - bias_loop: peak return ratio
     - at most 0.9
     - 0.401
     - 0.398
     - 0.402
     - 0.412
     - 0.385
   * - bias
     - dac: smallest step over mean step (%)
     - at least 0
     - 99.9
     - 99.9
     - 99.9
     - 99.9
     - 99.8
   * - bias
     - dac: untrimmed sink current at code 12 (uA)
     -
     - 1.555
     - 2.515
     - 2.274
     - 1.974
     - 2.029
   * - bias
     - dac: code nearest 2 uA
     - 1 to 30 (own row)
     - 24
     - 3
     - 7
     - 13
     - 11
   * - sampler
     - offset: dark offset, one sample (mV)
     - sigma at most 3 (30 samples at typical)
     - 9.67
     - 13.83
     - 12.27
     - 10.15
     - 13.58
   * - comparator and logic
     - trim: code found, trim_error
     -
     - 24, 0
     - 3, 0
     - 7, 0
     - 12, 0
     - 11, 0
   * - comparator and logic
     - trim: sink current in a dark read after the search (uA)
     - 1.9 to 2.1 (own row at fast_hot)
     - 1.991
     - 1.980
     - 2.015
     - 1.967
     - 1.997
   * - level shifter
     - level_shift: slower edge (ns)
     - at most 100 at slow_cold, vdd 3.6 V (own row)
     - 2.73
     - 2.80
     - 2.10
     - 2.69
     - 2.01

Every block worked at every crossing, and every figure with a limit met it. The offset bench's single run
gives the systematic dark offset, which carries the soft-reset lag of its two-row read; the row judges the
sigma of 30 mismatch samples, which was not run at the crossings. The search ended at the dac bench's nearest code at
every crossing but slow_cold_bcs, where it ended one code below (12 against 13), because the trim path reads
the sink slightly higher than the dac bench's fixed 1.1 V drain does. The current after the search there,
1.967 uA, is inside 1.9 to 2.1 uA.

The level shifter had been run at the crossings before its output PMOS went from L 0.4 um to 0.5 um (design
review C5). The figures above are from the rerun after the change.
