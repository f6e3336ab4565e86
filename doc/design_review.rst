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

The rows below come from the review of the first cut (C) and of the revised
architecture (V).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - On the worst-phase step at typical, tap 2 fell 11.4 mV at the
       comparator input within 4 ns and was still 9 mV low at the 9.5 ns
       deadline, so comparator 2 switched 22 ns after the step. The 3 ns line
       for the tap network had left out the series sum of 200 ohm units with
       0.5 pF on every tap.
     - serious
     - Ladder of 16.5 ohm units at 0.6 mA from VREF, with no tap and no FOOT
       capacitor. Every tap must be back within 0.5 mV (rail) of its static
       value 4.5 ns after the step.
     - step bench at every corner, tap_budget_mv and tap_deadline_mv (row
       step_latency)
   * - C2
     - Fifteen comparator inputs put 3.5 pF on VSENSE against the 1.5 pF of
       the divider line, so VSENSE was still 3.1 mV (rail) from its final
       value at the deadline at ss_cold.
     - serious
     - Divider of 1.5 mA with 2.8 pF of cap_cmim from VDD to VSENSE, sized
       on the step bench with the drawn slices in the monitor. VSENSE judged
       4.5 ns after the step, in both step directions, at every corner. The
       step up at ff_hot misses the 1 mV line by 0.08 mV.
     - step bench, sense_budget_down_mv, sense_budget_up_mv and the deadline
       figures
   * - C3
     - The comparator needed about 4 ns at typical and 6.8 to 8.9 ns at 1.5
       mV, 1.05 V, ss and -40 C, against 3 ns, with its self-biased stage at
       about 2 uA there.
     - serious
     - Comparator bench with a real source impedance on each input and the
       latch as load, and a row of the project's own (comparator_decision, 3
       ns at every corner). The bench prints the current and gain of the
       self-biased stage.
     - comparator bench at every corner (row comparator_decision)
   * - C4
     - The clocked-inverter latch left its input-stack node floating while it
       held, which made ngspice lose its time step and forced a 50 ps step
       limit on every bench.
     - minor
     - Transmission-gate latch with a clocked feedback path, no node floating
       while it holds. The step bench still lost its time step without any
       limit, so the decks with rail edges keep a 100 ps limit in place of
       50 ps, and the ramps run without one.
     - every bench at every corner, cost per cycle in the design notes
   * - C5
     - The first CI took 167 to 194 core-minutes and 34 to 45 minutes on 8
       cores without model, layout or three of the four faults, with ramp
       runs near the 30-minute limit of one run.
     - serious
     - CI capped at 150 core-minutes and a single run at 20 minutes. The ramp
       benches run the encoder as its gate netlist in d_cosim, levels are
       held shorter, and the slice sweep is halved. With the drawn slice in
       the monitor, its fingers are merged into one device each and every
       bench integrates with trap.
     - CI wall time and core-minutes in the design notes
   * - C6
     - A 5 ohm bench reference with a 0.4 mA ladder drops 2 mV at VREF and
       moves every threshold by 3 to 4 mV at the rail.
     - minor
     - Bench reference of 0.650 V behind 1 ohm with the IP's own 2.4 pF
       cap_cmim at the VREF pin. The ladder draws 0.6 mA from VREF.
     - ramp bench at ff_hot (row threshold_error)
   * - C7
     - A model bench that ran the whole circuit up and down would add a full
       ramp at every corner, and again for the fault that moves a model
       figure.
     - minor
     - The transistor side of the model bench is the analog core alone
       (ache_gauge_core) on the rising ramp, with transitions taken from
       THERM. The bench took 238 to 257 s a corner in the CI run of 15:09.
       The fault of the ladder foot now aims at the taps bench, whose row
       model_taps compares the ladder's taps with the model's own in six
       cycles.
     - model bench (row model_agreement); taps bench (row model_taps) and
       the fault narrow_foot
   * - C8
     - 30 seeds gave 3.65 mV while 60 other seeds gave 4.86 and 3.59 mV, so
       the sigma margin to 5 mV is about 18 %, and a 30-seed estimate has
       about 13 % standard error.
     - minor
     - Binding rows win over the stretch row. A change to the input devices
       states its calculated sigma before the 30-seed run.
     - slice bench, 30 seeds at typical (rows threshold_sigma and
       threshold_sigma_stretch), sigma-corners outside CI
   * - V1
     - At 0.4 mA the tap-2 residual at 4.5 ns is 0.26 to 0.66 mV at the
       comparator input against 0.25 mV, while 0.4 mA through 1 ohm moves
       threshold 14 by 0.89 mV at the rail against a 0.5 mV line.
     - serious
     - Ladder at 0.6 mA, no tap or FOOT capacitor, VREF line booked at 1.2 mV
       at the rail.
     - step bench (taps at 4.5 ns), ramp at ff_hot (threshold 14)
   * - V2
     - The final rail of 1.0486 V is 8.6 mV above threshold 1, so an 8 mV
       static error leaves comparator 1 only 0.6 mV, and VSENSE residuals
       came off the same margin as the decision line.
     - serious
     - Static threshold error held to 4.5 mV at the rail. VSENSE within 1 mV
       and taps within 0.5 mV at 4.5 ns. The step bench prints comparator 1's
       smallest margin.
     - step bench at every corner, comparator1_margin_mv (row step_latency)
   * - V3
     - Summed at the measured rates, the benches, the 30 seeds, the model at
       three corners and the model fault come to 178 to 221 core-minutes.
     - serious
     - Aim at 150 core-minutes, never above 180. Slice sweep of +-20 mV. The
       latch's saving measured before it is counted. The model fault is aimed
       at the model bench itself, because that bench takes about 4 minutes a
       corner, so no cheaper bench of the model alone was needed.
     - CI wall time and core-minutes in the design notes
   * - V4
     - With 20 ohm units the metal of one slice pitch is in series with each
       unit, and 0.25 ohm more in each slice's unit moves threshold 0 by
       about 2 mV at the rail, which a capacitance-only extraction cannot
       see.
     - serious
     - Unit drawn with its strap to the designed value, and one resistance
       extraction of the ladder pitch outside CI (make ladder-rc) recording
       what remains.
     - make ladder-rc, recorded in the design notes
   * - V5
     - The common sources of the switching comparators pull VBN through the
       tails' overlap by a few mV, about 10 % of the tail current for the
       whole decision.
     - minor
     - The step bench prints VBN's excursion. The drawn slice keeps VSENSE
       and TAP off the bias lines' neighbouring tracks and through-lines,
       which took the excursion at ss_cold from 13.5 to 6.4 mV.
     - step bench, vbn_excursion_mv
   * - V6
     - A compensated divider steps at once and then corrects with a 3 to 4 ns
       tail, so a single-pole model misplaces VSENSE by up to 2 mV at the
       rail.
     - minor
     - The model takes the capacitive step plus the measured residual. The
       model bench fits both from a 1.20 V to 1.05 V step of the analog core
       at each corner (divider_step and divider_tau_ns).
     - model bench (row model_agreement)
   * - V7
     - The slice sweep of +-40 mV takes the rail to 0.98 V, where the NMOS
       common source at ss and -40 C sits below the tail's saturation
       voltage.
     - minor
     - Slice sweep of +-20 mV around 1.02 V.
     - slice bench
   * - V8
     - At 1.2 V the power bench's pin sits 1.4 mV below threshold 9.
     - minor
     - Handled as in R3. The power bench notes the comparator that sits at
       its threshold.
     - power bench
   * - V9
     - RST_N is released asynchronously, so a release in the recovery window
       can give one mixed code, and BROWNOUT reset low reads no brown-out at
       CODE = 0.
     - minor
     - Two-flop release of the reset in the encoder and BROWNOUT reset
       high. RST_N is constrained in flow/ache_gauge_encoder.sdc, so the
       flow checks recovery and removal of the first synchroniser flop.
     - logic bench and reset test (rows logic_bench and logic_reset), flow
       bench (rows setup_slack and hold_slack)
   * - V10
     - The PMOS pair's drains see the decision swing, and its overlap couples
       about 1 fC per decision back into VSENSE, against comparator 2.
     - minor
     - The step bench's VSENSE figures at 4.5 and 9.5 ns show it.
     - step bench, sense_budget_down_mv and sense_deadline_down_mv
   * - D1
     - The step over mismatch at ss_cold. On nominal devices comparator 2's
       OUTB crosses mid-rail 8.9 ns after the worst-phase step and the latch
       closes at 10.5 ns, so an offset that cuts its 10.8 mV (rail) of
       overdrive takes the rest. On seeds 1 to 10 the decision margin ranges
       from 0.37 to 2.93 ns and three seeds register the code one cycle late.
     - serious
     - The step_mismatch bench holds the worst-phase step alone and the row
       of the same name asks for 1.5 ns of decision margin on every one of
       ten samples at ss_cold. The step bench prints comparator 2's events
       and decision_margin_ns at every corner. The levers (self-biased
       stage current, decision-node overload, VSENSE load and sigma) are
       recorded as attempts in the design notes.
     - step_mismatch bench, 10 samples at ss_cold (row step_mismatch);
       step bench (decision_margin_ns)
   * - D2
     - The 30 seeds of the sigma row give 3.73 mV, while 150 other seeds
       give about 4.2 mV, so the 5 mV row holds with about 16 % margin and
       two sigma of offset takes about 8 mV of comparator 2's 10.8 mV of
       overdrive on the step.
     - serious
     - Every change to the comparator states its calculated sigma before its
       30-seed run. The static offsets of comparators 1 and 2 are printed for
       each step_mismatch sample.
     - slice bench, 30 seeds (rows threshold_sigma and
       threshold_sigma_stretch); step_mismatch offsets
   * - D3
     - At ss_cold the start-up rail stops at 1.01 V, where the ideal code is
       reset's code 0, so settle_ns reads 0 whether or not a comparator
       started, and no row read bias_worst_mv.
     - moderate
     - Row startup_bias holds every self-bias node within 20 mV of a run
       from the operating point at the end of start-up. The rail then moves
       to 1.03 V wherever it came up to 1.01 V, and the code is timed from
       there.
     - startup bench at every corner (rows startup and startup_bias)
   * - D4
     - Power is 4.05 mW against 4.2 mW, and the divider's 1.5 mA takes
       1.8 mW of it, so a faster comparator has no current to spend.
     - moderate
     - The divider's current may fall only with VSENSE's capacitance (E2).
       The datasheet gives the power of each block from a run.
     - power bench (row power); block power run in the datasheet
   * - D5
     - The top level kept estimated loads for the slice's tap strap and its
       column runs, which the extracted slice already carries.
     - minor
     - Estimated loads stand only for links between blocks, each with its
       assumed length.
     - spice/ache_gauge.spice
   * - D6
     - The README's schematic column came from a run older than the
       encoder's reset change, and the comparator picture was too small to
       read a device.
     - minor
     - The schematic column is dropped, and the picture is redrawn larger.
     - README; doc/comparator_schematic.png
   * - E1
     - A mismatch row that judged latency against the ideal code would fail
       on static offset alone, because comparator 1 keeps only 1.9 sigma at
       ss_cold however fast the comparator is.
     - serious
     - Speed and offset are judged apart. A sample's settled code, read 20
       cycles after the step, must be allowed by the 8 mV limit, and the row
       judges the decision margin of the comparators whose settled state
       changes. Latency is printed beside it, counted to the settled code.
     - step_mismatch bench (row step_mismatch, settled_code, latency_cycles)
   * - E2
     - The divider cannot pay by its capacitors. The residual that forced
       1.5 mA comes from the comparators' changing input capacitance, and at
       1.0 mA VSENSE read -1.42 mV (tt) and -1.05 mV (ff_hot) after the step
       up.
     - serious
     - The divider's current falls only with VSENSE's capacitance, and any
       such change is judged again on the step up at ff_hot and tt.
     - step bench, sense_budget_up_mv at every corner; power bench
   * - E3
     - A deepest-code hold that clears to the present code loses a droop
       between a read and its CLEAR, and a long CLEAR restarts the window
       every cycle.
     - serious
     - Not in the macro yet. Built and run outside it, CLEAR acts once on
       its first cycle high, DEEPEST reads 0 during reset, and the running
       minimum is taken from the CODE register. It passed the logic bench
       (0 failures of 1014 checks), the reset test and the flow, but takes
       the encoder from 660 to 1112 transistors, which the CI cost does
       not hold (design notes, Section 24).
     - not built yet (signoff/pending, deepest-hold)
   * - E4
     - Start-up judged at 1.03 V at ss_cold would never show start-up at
       1.0 V, where the self-biased stage is weakest.
     - serious
     - The bias row is judged at 1.01 V at ss_cold, and the rail then moves
       to 1.03 V for the code.
     - startup bench at ss_cold (rows startup and startup_bias)
   * - E5
     - A row on the foot's resistance from a capacitance-only extraction
       returns the designed value by construction.
     - moderate
     - Each leaf's row is one that its drawn capacitance moves: VSENSE
       settling for the divider, the taps at the decision deadline for the
       foot, the tail currents through a rail step for the mirror. Magic's
       resistance extraction adds its own contact cuts on the foot's rppd
       units, so the foot is extracted with capacitance only and its
       resistance stays with `make ladder-rc`, which now covers the drawn
       foot.
     - signoff/sense_divider.toml, ladder_foot.toml and bias_mirror.toml;
       `make ladder-rc`
   * - E6
     - A comparator change just before the sampling edge delays BROWNOUT a
       cycle at ss_cold and costs 2 LSB at 500 MS/s on transistors.
     - minor
     - Datasheet, README and encoder comment narrowed, rate_500 stated as not
       met.
     - no bench

One concern was raised without a failing case: the hold race at the rising
edge, where the latches open while the output registers capture. The flow's
constraints state both clock edges for the THERM inputs, a late arrival after
the falling edge and an early arrival 0.1 ns after the rising edge, so the
race is timed as a hold check at both Liberty corners (flow bench, row
hold_slack).
