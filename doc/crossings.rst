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
below, outside CI, from benches/crossings.toml with `signoff sim`. The
slice is the drawn one, extracted by Magic with capacitance only and its
fingers merged, and the other blocks are schematics, the comparator bench's
comparator and latch included. The run of 21:07 behind the table is of the
design as it stands, with the self-biased stage of design notes Section 22
and 2.8 pF of divider compensation. The step bench runs the encoder as
transistors. Its decision margin at these crossings (comparator 2, from
OUTB crossing mid-rail to the latch closing, on nominal devices) is 2.54,
4.37, 4.19, 4.14 and 3.97 ns in the order of the table.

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
     - 6.07 (missed)
     - 6.76 (missed)
     - 6.76 (missed)
   * - slice_threshold_error
     - at most 8 mV
     - 5.25
     - 2.57
     - 2.98
     - 4.05
     - 4.39
   * - step_latency
     - at most 4 cycles
     - 4
     - 3
     - 4
     - 4
     - 4
