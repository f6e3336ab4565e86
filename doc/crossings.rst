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
slice is the drawn one, extracted by Magic with capacitance only, and the
other blocks are schematics. The run of 02:36 behind the table had 2.9 pF
of divider compensation and 2.4 pF on VBN, the values tried for the drawn
slice in the monitor (design notes, Section 6). The step bench runs the encoder as
transistors.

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
and stands in signoff/pending, as do the misses of the step row.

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
     - 10.8 (missed)
     - 7.22 (missed)
     - 6 (missed)
     - 8.12 (missed)
     - 8.12 (missed)
   * - slice_threshold_error
     - at most 8 mV
     - 6.25
     - 4.57
     - 2.98
     - 5.05
     - 5.38
   * - step_latency
     - at most 4 cycles
     - 5 (missed)
     - 4
     - 4
     - 4
     - 4
