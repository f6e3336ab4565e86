..
   ---------------------------------------------------------------------------
   design_review.rst  findings against the architecture and their fixes
   ---------------------------------------------------------------------------

Design review
=============

The architecture was reviewed before design work, from the specification and
the architecture alone. Each finding below has a failing case, the fix taken
into the architecture, and the run that covers it. No limit of the
specification was eased.

The table lists every finding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A step 0.1 ns before a rising edge leaves 9.5 ns, not 11.5 ns, before
       the fourth edge registers. A divider with a 2 ns time constant at
       typical has 2.9 ns at ss_cold and misses the deadline, while comparator
       2 keeps only a few mV of overdrive at 1.049 V.
     - serious
     - Deadline of 9.5 ns. VSENSE time constant of 1.0 ns or less at ss_cold
       with the measured load, held at 1.5 pF or less, so the divider draws
       about 0.65 mA. Comparator delay budgeted at 1.5 mV of overdrive at ss,
       -40 C, 1.05 V.
     - step bench at every corner, one step 0.1 ns before a rising edge,
       printing sense_excursion_mv at the deadline (row step_latency)
   * - R2
     - The NMOS input drains on loads referred to VDD couple 2.2 fC of a
       150 mV rail step into every tap through the gate-drain overlap. With
       1 kohm units and a 50 ohm reference the tap network settles in about
       41 ns and tap 2 is still 10 mV (rail) low at the deadline, so the code
       reads 3 instead of 2. A PMOS input well on VDD couples the same way.
     - serious
     - NMOS input pair cascoded with a gate bias referred to VSS. PMOS input
       wells on their pair's common source. Ladder of 200 ohm units (50 uA)
       from a 5 ohm reference, a cap_cmim on every tap and on FOOT, and a tap
       network time constant of 3 ns or less.
     - step bench printing tap_excursion_mv at the deadline; rows step_latency
       and threshold_error
   * - R3
     - At 1.20 V the pin sits 1.4 mV below threshold 9, so a compliant
       monitor may read 9 or 10 or toggle, and never counts as settled.
     - serious
     - The start-up rail ends at the code centre nearest vdd inside the range
       (1.21, 1.01 and 1.31 V). Settled means eight equal registered codes,
       each allowed by the 8 mV threshold limit at the pin voltage. The power
       bench states that comparator 9 sits at its threshold at 1.2 V.
     - startup bench at every corner (row startup); note in the power bench
   * - R4
     - The architecture's own CPU column gave 182 core-minutes of benches and up to
       110 more for faults, against 240 core-minutes in 30 minutes on 8 cores,
       before synthesis, layout and extraction.
     - serious
     - Ramp at 2 mV a cycle with 1.0 mV of resolution in the threshold
       budget. Circuit faults aimed at the short benches. CI held to 200
       core-minutes. The cost of one clock cycle of the whole circuit at
       ss_cold is measured with the first cut.
     - cost per cycle in the design notes; CI wall time of every run
   * - R5
     - With only the input devices sized, slice 0 at typical gives 1.23 mV
       from the NMOS pair and about 2.5 mV more from loads, mirrors and
       decision pair through a preamp gain of 2.5, so 5.9 mV at the rail
       against 5 mV.
     - serious
     - Every matched pair is budgeted through the preamp gain, 2.8 mV at the
       rail in all: comparator 1.3 mV at its inputs, divider 1.0 mV, ladder
       0.5 mV.
     - slice bench, 30 seeds at typical (rows threshold_sigma and
       threshold_sigma_stretch)
   * - R6
     - The threshold error stack summed to exactly 8.0 mV, and its VREF line
       reached 1.09 mV at ff_hot.
     - minor
     - Every line stated at its worst corner, VREF drop 0.5 mV, 1.5 mV left
       unallocated.
     - ramp bench at every corner (row threshold_error)
   * - R7
     - For L = 0.5 um the NMOS threshold is about 0.38 V at ss and -40 C, so
       only about 0.11 V is left across the NMOS tail at VSENSE = 0.51 V.
     - minor
     - NMOS tail sized for a saturation voltage of 80 mV or less at ss,
       -40 C.
     - slice bench at ss_cold printing tail_vds_mv at 1.02 V
   * - S1
     - At ss_cold the start-up rail ends at 1.01 V, where the right code is
       0, so a monitor whose self-biased stages never start, with every
       comparator output low, reads 0 for eight cycles and passes. At ff_hot
       (1.31 V, code 15) outputs stuck high pass the same way.
     - serious
     - The startup bench runs a second transient from the operating point at
       the same rail level and corner, and the judge fails the run when any
       comparator's self-bias node at the end of start-up lies more than
       20 mV from that reference.
     - startup bench at every corner (row startup), printing bias_worst_mv

One concern was raised without a failing case: the hold race at the rising
edge, where the latches open while the output registers capture. It is left to
the latch design and to the flow's constraints, which must state both clock
edges for the THERM inputs.
