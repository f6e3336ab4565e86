..
   ---------------------------------------------------------------------------
   crossings.rst  block benches at the crossings of the ranges
   ---------------------------------------------------------------------------
   Written by `make crossings` from doc/crossings.head and the table that
   python/crossings_table.py makes of the run's values. Edit the head, not
   this file.

Crossings
=========

The three sign-off corners hold process, supply, temperature and passives
together. The shortest bench of each block was also run at the crossings
below, outside CI, from benches/crossings.toml with `signoff sim`. Every
analog block is the drawn one, extracted by Magic with capacitance only
(the slice and the bias mirror with their fingers merged), and the
comparator bench's comparator and latch are schematics. The run of 06:20
behind the table is of the design as it stands. The step bench runs the
encoder as transistors. Its decision margin at these crossings (comparator
2, from OUTB crossing mid-rail to the latch closing, on nominal devices) is
2.31, 4.18, 3.94, 3.90 and 3.81 ns in the order of the table. Against the
run of 21:07, with the leaves on their schematics, the slice's threshold
error is 1.0 to 2.0 mV larger at every crossing, because the drawn foot no
longer hides part of slice 0's offset (design notes, Section 23), and
ss_cold_bcs keeps 0.75 mV of margin.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Rail (vdd)
     - Temperature
     - Passives
   * - ss_cold_bcs
     - ss
     - 1.0 V
     - -40 C
     - bcs
   * - ff_hot_low
     - ff
     - 1.0 V
     - 105 C
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs
   * - tt_wcs
     - tt
     - 1.2 V
     - 27 C
     - wcs
   * - tt_bcs
     - tt
     - 1.2 V
     - 27 C
     - bcs

The comparator bench holds its rail at 1.05 V, the slice bench sweeps the
rail across 1.02 V and the step bench steps it between 1.20 V and 1.05 V,
so vdd sets only the clock source's swing there. Each figure is the worst
over the bench's runs. The comparator's decision row is the project's own
and stands in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_bcs
     - ff_hot_low
     - ff_cold_wcs
     - tt_wcs
     - tt_bcs
   * - comparator_decision
     - at most 3 ns
     - 8.89 (missed)
     - 6.78 (missed)
     - 6.08 (missed)
     - 6.76 (missed)
     - 6.76 (missed)
   * - slice_threshold_error
     - at most 8 mV
     - 7.25
     - 3.56
     - 3.98
     - 5.05
     - 5.38
   * - step_latency
     - at most 4 cycles
     - 4
     - 3
     - 4
     - 4
     - 4
