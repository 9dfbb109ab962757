Design review
=============

The plan was reviewed twice before this build, by reviewers who got only the
specification and the plan and worked cases by hand (findings DR1 to DR11,
and two cases of a second reading, R1 and R2). The changes made while the first
cut was built were then reviewed the same way (RV1 to RV6): a fresh reviewer got
the specification and the changed plan, and ran no simulation. A first attempt
at that review stopped partway, after reporting RV1; a second reviewer covered
every change.

Each row names the test or run that covers the finding and its result now.
Figures come from the schematic: the CI run of a fresh clone on 2026-12-22
(``signoff run signoff/bigpico.toml``), or a ``signoff sim`` run where a row
says so. Nothing comes from an extracted layout or the model yet.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result now
   * - DR1
     - At ss_hot an edge launched 4 ns after clk rise, with T_I of 5 ns, decides after the falling-edge sample.
     - high
     - Edges launch within 1 ns of clk rise; launch, input gate, T_I, 63 T_R, decision, isolation and setup must fit in 9 ns.
     - macro bench, margin_ns from the last decision to the clock fall that reads it: 4.28 ns at tt, 1.62 ns at ss_cold, 1.00 ns at ss_hot, 6.11 ns at ff_cold, 5.44 ns at ff_hot; the function row is met at every corner (worst 2.50 LSB).
   * - DR2
     - With equal pulse widths the mutex grants the other request when the first falls, and a late sample reads the opposite decision.
     - high
     - pdet writes only on the later rising edge (pulsed latches), and the falling edges never change it.
     - pdet bench, 150 ps pairs in both orders: hold_errors 0 at all five corners.
   * - DR3
     - A blender whose late legs hold the node back puts the nine phases at 0 to 320 ps unevenly, about 8 LSB of DNL.
     - high
     - Overlapping ramps: sd/ld slew over at least T_D, the summing node takes about 3 T_D, sizes from a k sweep.
     - blend_phase row: 0.117 step at ff_cold and 1.98 V against 0.1, missed since the second-cut pair slews more slowly (0.078 with the first cut); blend_phase_fine 0.028 step; dnl row met at every corner, worst 0.53 LSB (ff_hot).
   * - DR4
     - A slow node into a minimum inverter of about 10.6 mV threshold sigma gives about 58 ps of offset at 3 sigma.
     - high
     - Blender output inverters of 2 and 7 um2, estimated at about 2 mV threshold sigma.
     - offset row, 30 mismatch samples at tt: 106.9 ps at 3 sigma with the second-cut pair (80.4 ps with the first), missed and pending. The blenders' output inverters are sized from a Pelgrom estimate, and no breakdown of the offset by block was run yet.
   * - DR5
     - pfet_01v8_lvt's corner shift leaves T_D shifts of 8.5 to 11.4% at ss and ff with counts balanced at tt.
     - high
     - LVT delay set by the pull-down with a strong PMOS, counts chosen from cell runs at ss, tt and ff.
     - cells and ddlp benches at five corners; tr_supply row met at every corner, worst 5.67% at ss_hot (tt 2.28%, ss_cold 3.72%, ff_cold 1.17%, ff_hot 5.03%). The plan's own T_D budget of 5% misses at ff_cold (5.19%).
   * - DR6
     - With 2 x 2 um MIMs, T_R spans 2.4 to 11.3 ps over the corners, outside 3 to 10 ps.
     - high
     - MIM units of at least 5 x 5 um, T_R near 5.5 ps at tt, T_D max/min at most 3.0.
     - tr row: T_R from 5.27 ps (ff_cold) to 10.32 ps (ss_hot, 1.62 V), missed and pending. T_D at tt came out 437 ps with both LVT devices at L 0.35 um (the first cut, at L 0.15 um, spanned 4.28 to 8.61 ps).
   * - DR7
     - The latch powers up at its balance point and a 'first correct level' wake measure fires before any pair arrives.
     - high
     - pdet outputs low from power-up until the first decision; wake_ns counts to the first correct edge caused by a pair and fails if an output rises earlier.
     - pdet bench: outputs at most 0.36 V before the first pair. The wake bench then found false edges from the lines at wake-up, cured by putting each MIM on its node's idle rail (design notes), and at ss_cold a pair launched 2 ns after release entered an unpowered line; the first pair now leaves 6 ns after release. wake row met at every corner, worst 14.4 ns at ss_hot (11.1 ns at tt), with no output rising before its pair.
   * - DR8
     - 10 uA on a 20 pF rail moves it only 0.1 V in 200 ns, so an early leak reading is far too low.
     - medium
     - The header block discharges vddv while pd is high, and leak_ua is read once C dV/dt is under 2% of the reading.
     - leak bench at ff_hot: 0.159 uA with vddv at 0.4 mV and settle_pct 0; started from a full rail, the hdr bench read 0.150 uA.
   * - DR9
     - A start held high until done restarts a finished measurement.
     - medium
     - start acts on its rising edge only, and a start held through pd does nothing.
     - Written in bigpico_ctrl. The controller's own bench is not built yet, so no test covers it; listed as pending.
   * - DR10
     - A flip at code 63 and no flip both read 63.
     - medium
     - The usable range is 62 T_R each way, and 63 reads as over range.
     - Written in bigpico_ctrl. Not tested until the controller's bench exists; listed as pending.
   * - DR11
     - The macro bench with both skews in one deck was estimated at 20 to 60 minutes.
     - medium
     - One skew per run, decoders in the co-simulation, one edge pair per bisection step, minutes from measured times.
     - Measured: macro 10.1 min at tt and 13.0 at ff_cold, dnl 21 min, offset about 1.2 min a sample; CI 35 minutes on 8 cores (measurements note), against an aim of 30.
   * - R1
     - An input may fall 0.5 ns before clk rises, so a blender's slow node has not settled before the next edge.
     - medium
     - Inputs fall between clk fall and clk fall + 2 ns, at least 8 ns low.
     - function_lowtime row: the macro at +150 ps, ss_hot, with sig_a falling at clk fall + 2 ns and sig_b at clk fall: 1.02 LSB, met.
   * - R2
     - tr_shift_pct had no formula, and both natural readings pass a T_R that moves more than 6%.
     - medium
     - 100 x (largest - smallest T_R) / T_R at 1.80 V, over five supplies from 1.62 to 1.98 V.
     - steps tests on a bowed set (8.18%) and on sloped sets in both orders (10.18%): pass.

Findings on the changes made during the first cut
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and result now
   * - RV1
     - sd and ld drive 15 to 1 and 1 to 15 enabled legs as the coarse code goes 0 to 7; at 2 ps per leg the coarse steps come out 2.0 and 8.8 ps, about 0.6 LSB of DNL.
     - high
     - Tried: swapped-input twins of both first-stage blenders. They doubled the pair's load, raised the ss_hot shift to 6.37% and T_I by 0.4 ns, and the tt DNL went from 0.31 to 0.37 LSB, so they were removed.
     - dnl row met at every corner, worst 0.53 LSB (ff_hot); the largest steps sit at the coarse boundaries.
   * - RV2
     - With MIMs on the idle rail every MIM draws its charge from vddv on one edge, so the droop of that edge doubles.
     - medium
     - None yet. Droop budget only; T_D's supply compensation covers a slow droop.
     - Not measured on the macro; the hdr bench measured 0.30 to 0.46% droop on a stand-in load.
   * - RV3
     - Three supply points read 6.0% on a bowed curve whose true shift is 6.7%.
     - medium
     - trsup measures five supplies, 0.09 V apart.
     - trsup prints T_R at five supplies; tr_supply met, worst 5.67%.
   * - RV4
     - pd falls between two clock falls and start rises less than a clock later, so the first controller edge already sees start high and loses it.
     - medium
     - None: the SoC must wait one clock after pd falls before start (pin table).
     - Not tested until the controller's bench exists; listed as pending.
   * - RV5
     - 150 ps plus a 40 ps offset needs 190 ps of range, and 62 codes at 3.0 ps give 186.
     - low
     - None: the smallest T_R measured is 5.27 ps (ff_cold), a range of 327 ps.
     - tr row.
   * - RV6
     - pd released while an input is high powers the line up with its input high, and the detector may decide before the first real pair.
     - low
     - None yet.
     - Not covered; the wake bench releases pd with both inputs low and launches its pair 6 ns later. Listed as pending (early_pair).

Not reviewed
------------

The blender's restore pair (two series PMOS that pull the summing node up once
both inputs are low) was added after the second review, to hold the first
stage's phase error under 0.1 step at ff_hot. It has not been reviewed. It
also means that falling edges follow the later input and are not
interpolated. Only rising edges carry the code.
