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
The first two tables keep the figures of the first circuit's CI run
(schematic, 2026-12-22) except where a row was updated; later sections name
their own runs. Nothing comes from the model yet.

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
     - Tried: swapped-input twins of both first-stage blenders. They doubled the pair's load, raised the ss_hot shift to 6.37% and T_I by 0.4 ns, and the tt DNL went from 0.31 to 0.37 LSB, so they were removed. They came back as the balance blenders once the coarse drivers took their load off the pair (findings on the coarse drivers).
     - dnl row met at every corner, worst 0.53 LSB (ff_hot); the largest steps sit at the coarse boundaries.
   * - RV2
     - With MIMs on the idle rail every MIM draws its charge from vddv on one edge, so the droop of that edge doubles.
     - medium
     - None yet. Droop budget only; T_D's supply compensation covers a slow droop.
     - The droop row now runs the whole macro with its supply falling over the search (README). The hdr bench measures 0.29 to 0.45% droop on a stand-in load with the staged header; the droop of one edge pair on the macro's own rail is still not measured.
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
     - Each input gate is opened by its own enable, set while pd is low and the input is low, and held until pd rises, so an input that is high at release stays out of its line until it falls.
     - wake bench, three held-input cases with both skew signs: early_errors 0 at every corner (wake_held_input). A pair that enters before the gated rail is up is still not covered (pending).

Findings on revision 2 of the plan
----------------------------------

Revision 2 (after the first circuit) was reviewed by one fresh reviewer before
it was built, by reading and hand calculation. Figures in the last column are
from the CI run that the README names, on the extracted pair where the row
uses ``ddlp``, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and result now
   * - RV2-1
     - IS1's node falls over about 3 T_D whatever the path's length, so legs of 0.21 um2 and a 5 mV inverter give about 7.1 ps against 3.5 ps, and the offset reaches 40.5 ps with every other block on budget.
     - high
     - Tried: legs of 0.84/1 um in both stages (IS1 4.3 ps, IS2 1.3 ps on the path bench). In IS1 they bent the coarse steps with the count of enabled legs and the dnl bench read 0.83 LSB at tt, so IS1 went back to the first circuit's legs and only IS2 keeps them (design notes on the first-stage legs and the offset breakdown).
     - path bench, 30 samples at tt: IS1 17.5 ps at code 0 (path_is1_sigma, missed); offset row missed (README). Open.
   * - RV2-2
     - A one-stage header held to 20 mA at ff_cold reaches 98% at ss_cold only after about 12 ns, and the droop bound rules out a weaker header.
     - medium
     - Soft-start stage of 140 um sets the peak, the 1600 um main stage follows on a slewed gate, and the MOS decoupling was removed (rail about 20 to 25 pF).
     - hdr bench: inrush 9.9 to 22.0 mA (header_inrush, at most 30), rail at 98% in 2.1 to 4.6 ns, droop 0.29 to 0.45%, at every corner; wake row met at every corner.
   * - RV2-3
     - A slow droop over the search repeats the static supply shift, and a step as the edge leaves the short line moves that cycle's T_D by about 6%.
     - medium
     - droop row (macro with its supply falling from 1.80 to 1.62 V between 130 and 450 ns) and droop_step bench (two dcdl copies, 1 ns step at launch, launch + S and launch + L).
     - droop_step at tt: 30.8% at launch + S, set by the blenders after the pair and not by the pair (attempt record on the supply step). droop row in the README.

DR4 and DR6 above are now covered as follows:

- DR4: the breakdown by block was first run at this revision (offset breakdown
  note). The blenders' output inverters are still about 2 mV. The offset row
  is missed and open.
- DR6: T_D is now centred at 366 ps at tt on the extracted pair, and the tr
  row is met at every corner and supply (README).

Findings on the changes made while closing the corners
------------------------------------------------------

The changes to the plan made while the corners were closed (own input gates
with held enables, the staged header, the pair's and the blenders' sizes, and
the bench changes) were reviewed by one fresh reviewer, given only the
specification, revision 2 of the plan and a list of the changes. It worked by
hand, ran no simulation, and reported after the circuit was built, so its
findings are open unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and result now
   * - RV3-1
     - IS1 kept 0.21 um2 legs, which by the plan's own figures puts 3 sigma of the offset at about 40 to 43 ps.
     - high
     - Coarse drivers give IS1 sharp inputs, and balance blenders hold the count of enabled legs on each driver (note on the coarse drivers). IS1's legs are 0.6/0.7 um with 1.2 um enables.
     - offset row (README); path bench IS1 2.59 ps at code 0.
   * - RV3-2
     - Only trsup and the calibration copy discard the late first edge after the operating point; the offset bench still reads it, and no bench times the first edge after a code step.
     - high
     - dnl runs one transient through all codes, each read 8 ns after its code step, as the search uses them; only its first cycle follows the operating point and it is not read. The offset bench runs its bisection in one transient of ten pairs 20 ns apart and reads every pair but the first. The history bench times the first edge after code steps made 9 ns ahead (0 to 63, 63 to 0, 63 to 7, 0 to 31, 7 to 8, 31 to 32) against the next edge at the same code, held by the step_history row (note on the first edge after the operating point).
     - dnl row (README). offset row 16.8 ps abs(mean) + 3 sigma over 30 samples at tt (new bench, read from the 30 run logs of the CI run of commit c5d7583, which did not finish, sample sigma); 22.6 ps in the clean-clone CI run of commit c9c650a, with the flush at release. step_history at most 0.011 LSB at all five corners (0.005 at tt and 0.007 at ss_hot from ``signoff sim`` of the new bench, 0.011 at ss_cold, 0.002 at ff_cold and 0.011 at ff_hot from ``signoff sim`` of commit c5d7583's benches, extracted pair, 2026-12-23).
   * - RV3-3
     - The gain figure mixes in IS1's phase error at the end code (up to 3 to 4%), and T_D's 1% sigma alone gives 1.4% between a path and the copy.
     - medium
     - None in the circuit. The two parts are judged apart. IS1's phase error at the end codes is held by blend_phase (at most 0.1 step at every corner and supply), and a path's T_D against the copy's is held by path_td_sigma. The gain row runs without mismatch and judges the nominal gain.
     - gain row, 3.6% at ss_cold, pending with three recorded attempts. path_td_sigma, 1.44% against 1%, pending with five. blend_phase met (README).
   * - RV3-4
     - The detector keeps its decision across pd, so a stale decision can be read after release.
     - medium
     - None needed: the header block discharges vddv through an NMOS while pd is high (empties the rail in under 0.7 us, the minimum pd time), so the latches power up afresh. The list of changes did not mention it.
     - leak bench and hdr bench read vddv near 0 V with pd high; the wake bench starts from a discharged rail.
   * - RV3-5
     - The enable latch can race an input edge that comes within a few hundred ps of pd falling.
     - low
     - Flush at release (attempt record on the input edge at release), reviewed as RV5 below. Before it, the enable itself resolves cleanly: at ss_hot an edge up to 71 ps after pd is held out, one at 121 ps lifts the enable to 0.48 V without reaching the line, and from 170 ps the edge enters (note on input edges at release). An edge that enters runs through its line alone and shifts that line's next edge.
     - wake bench, sig_a rising about 100 and 300 ps after pd and the pair 8 ns after its fall (wake_input_race, 0 wrong): before the flush 0 at tt, 1 of 4 at ss_hot and at ss_cold (edge at 271 and 238 ps, sig_b leading by 20 ps); with the flush 0 at all five corners (signoff sim, 2026-12-23), met. The review of the flush left findings open (RV5).
   * - RV3-6
     - The droop ramp (130 to 450 ns) ends before the flip at +150 ps at tt and ff_cold, so those decisions are made at a steady 1.62 V.
     - low
     - None. The search raises one code a cycle, so its result is set by the decisions around the flip. At this ramp (0.18 V in 320 ns) the supply moves by under 1 mV during one flight, so each decision sees a steady supply at its moment's value. At ss_hot the flip at +150 ps falls inside the ramp, and at tt and ff_cold after it, so the row judges both a flip during the fall and one at 1.62 V after a search that began at 1.80 V. A fall within one flight is the droop_step row's case.
     - droop row, met at tt and ss_hot (README). droop_step pending with three recorded attempts.
   * - RV3-7
     - The 8 ns shortest low time of the history bench has no timing rule behind it.
     - low
     - The rule is in the pin table: inputs fall between clk fall and clk fall + 2 ns.
     - history row (README).
   * - RV3-8
     - The droop during a pair while only the soft-start stage is on could reach about 2%.
     - low
     - None needed at the corners run. At ss_hot the first allowed pair (5.98 ns after pd) does cross the lines while the main stage turns on (its gate at 50% at 3.82 ns and at 10% at 9.51 ns), but the rail dips 0.80% during it, inside the 1% budget. At tt and ss_cold the gate is at 10% before the pair leaves (5.94 and 5.51 ns).
     - wake bench, first pair's skew at the detector against a pair 20 ns later (wake_first_pair, at most 0.75 ps): 0.004 ps at tt, 0.006 ps at ss_hot, 0.063 ps at ss_cold, met. signoff sim, 2026-12-23. 0.060 ps at ff_cold and 0.43 ps at ff_hot in the CI run of commit c5d7583, met.

Findings on the coarse drivers
------------------------------

The coarse drivers, the balanced first stage and the matched legs changed the
plan's section on the interpolators. One fresh reviewer got only the
specification and the changed plan, worked cases by hand, ran no simulation,
and reported while the sizes were still being set. The changed plan it read
had 0.84/1 um legs with pull-ups and 8 x 8 um balance nodes. The power row
then missed, and the legs, pull-ups and balance nodes changed as the note on
the coarse drivers records. Runs are at tt on the extracted pair on
2026-12-23 unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and result now
   * - RV4-1
     - The pair was centred on blenders whose legs were 0.42/0.5 um (the parameter names did not match), and the driver's input adds about 6 um2 of gate, so the lines' supply balance may move.
     - high
     - The driver's input inverter was sized to the gate area that the two blenders put on sd and ld then, about 9.4 um2 with the legs' pull-ups counted (16 legs of 0.21 um2 input and 0.36 um2 pull-up gate, plus the restore gates). The counts were not re-centred.
     - ddlp bench: td_shift 1.41% at tt (1.57% before). trsup: tr_supply 2.30% at tt. Other corners: CI run (README).
   * - RV4-2
     - sd and ld reach the drivers with different slopes that move with supply, so T_D at the driver outputs can shift by about 1% with supply. The drivers are outside the drawn pair.
     - medium
     - None in the layout: the drivers stay in dcdl. The trsup bench times the whole line, so its tr_supply figure includes the drivers. The ddlp bench loads each driver with 0.15 pF for its 32 legs.
     - trsup: tr_supply 2.30% at tt. T_D at the driver outputs is not printed by any bench.
   * - RV4-3
     - A node that reaches the threshold exactly at T_D crosses during the late legs' ramp, and the phase at k = 1 comes early, worst at ff and 1.98 V.
     - high
     - The 8 x 8 um node takes about 1.2 T_D at tt from the driver's edge to its midpoint with all legs on one input.
     - blend bench, CI run of commit 0d3190b: 0.006 to 0.015 step at tt and at most 0.033 step at ff_cold, 1.98 V (blend_phase). dnl row: README, after the symmetric restore (note on the restore pair).
   * - RV4-4
     - The balance blenders equalise the count of enabled legs, but the enabled ld legs sit on nodes that have fallen by code-dependent amounts, which can bow the coarse phases by about 1 ps.
     - medium
     - None beyond the balance.
     - dnl bench at tt: coarse phases within 0.3 LSB of the line (scratch sweep, note on the coarse drivers). INL at every corner: CI run.
   * - RV4-5
     - Active power is not recomputed; about 0.4 mW more is estimated.
     - medium
     - Measured 1.745 mW. The legs lost their pull-ups, IS1's legs went to 0.6/0.7 um with 1.2 um enables, and the balance nodes to 4 x 4 um.
     - power bench at tt: 1.469 mW (limit 1.6).
   * - RV4-6
     - Each driver edge draws about 0.45 pC from the gated rail inside the other path's T_D window, which can move T_D by about 0.6% with skew and code.
     - medium
     - None built. Three attempts are recorded (attempt record on rail sharing): doubled decoupling (no change), a filtered branch per line (2.09 LSB at tt), and the header's main stage split between the lines (0.23 LSB at tt and 0.29 at ff_cold on the skew bench at trtol = 1, ss_hot not run), which needs a design review and every corner before it is built.
     - skew bench, skew from -T_D to +T_D in T_D/8 at codes 0 and 63, against each path's delay with the other idle (rail_sharing, at most 0.25 LSB): 2.61 LSB at tt, 2.11 LSB at ss_hot and 3.07 LSB at ff_cold, missed and pending. The other path's edge lengthens a path's delay by 0.9 to 3.1 LSB at every skew, equally for both paths at zero skew; the part that moves with skew is up to 0.66 LSB at tt, 0.25 at ss_hot and 1.07 at ff_cold (note on rail sharing). signoff sim, 2026-12-23; ss_cold and ff_hot not run, and the row is judged at tt, ss_hot and ff_cold only, for CI time.
   * - RV4-7
     - The mismatch and linearity evidence was for a 4 x 4 um node and one dcdl at tt.
     - low
     - The path, offset and dnl benches were run on the built sizes.
     - path bench, 30 samples: IS1 2.59 ps at code 0 and 4.30 ps at code 63, IS2 1.83 and 1.85 ps. Offset and dnl: README.
   * - RV4-8
     - Nothing catches a repeat of the dropped leg sizes.
     - low
     - The leg sizes of blend and blend_leg now default to zero, and the kit's model refuses a zero-width device, so a misspelt name stops the run.
     - One-device deck with w = 0 at tt: ngspice stops with "could not find a valid modelname".

Findings on the flush at release
--------------------------------

The flush at release (attempt record on the input edge at release) changed
the plan's input gates: both line inputs are held high while the rail comes
up and fall together soon after pd falls (pins in the README). One fresh
reviewer got only the specification and the changed plan, after the flush had
been simulated in its own clone and before it went into the product. It
worked the cases by hand and ran one deck of the flush generator alone (kit
cells and the two gates' flush devices, five corners). The failing cases
RV5-1 to RV5-9 are the reviewer's; the figures in the last column are from
our runs of 2026-12-23 and 2026-12-24 on the extracted pair, or say that
nothing was run, except where a row names the CI runs of commits 110db9d and
28be1aa.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and result now
   * - RV5-1
     - An input edge after the flush has ended and before the first allowed pair (sig_a at 3.5 ns, high 10 ns, pair 8 ns after its fall, ss_hot) leaves its line 8 ns after a falling edge and the other line 19 ns after one, the same history mismatch as before.
     - high
     - None yet. The suggested fix holds both enables until the flush has ended and arms the inputs together.
     - Not run. A scratch run of the flush at ss_hot with a lone edge 4.47 ns after pd gave -11.83 ps for a +20 ps pair, decided right (attempt record on the input edge at release). Open, own pending item review_rv5.
   * - RV5-2
     - The race is reduced, not removed: with sig_a 270 ps after release at ss_hot path a is still about 10 ps ahead, so a skew of a few ps is decided with the wrong sign.
     - high
     - None yet, as RV5-1.
     - wake bench race cases at plus and minus 20 ps only (wake_input_race 0 at all five corners, signoff sim, 2026-12-23). Smaller skews not run. Open, review_rv5.
   * - RV5-3
     - One of the flush's two edges reaches the detector as a rising edge on both inputs while the rail comes up, and a half-resolved decision could pass the isolation ANDs to the controller if start follows pd within a clock.
     - medium
     - None. The pin table asks for one clock between pd and start, and the controller discards its first decision.
     - wake bench: no detector output rises above half before the first pair in any case at the five corners (wake_held_input 0, signoff sim, 2026-12-23). A start inside the flush was not run. Open, review_rv5.
   * - RV5-4
     - The reviewer's deck put the flush's end at 3.0 ns after release at ss, -40 C, 1.62 V and 2.7 ns at ss_hot, longer than the plan's 1 to 2.5 ns, and its rise at 1.16 ns at ss and -40 C.
     - medium
     - The README gives the wake bench's figures. No circuit change for this finding.
     - wake bench, five corners, CI runs of commits 110db9d and 28be1aa (the same figures): flush ends 1.23 to 3.07 ns after pd, wake 8.72 to 12.41 ns, first-pair error at most 0.271 ps. Crossings not run with the flush.
   * - RV5-5
     - The flush's falling edge leaves each line input low for only 3 to 5 ns before a first pair at 6 ns, against the 8 ns low-time rule, and the first-pair check compares pairs at equal codes.
     - medium
     - None. Both lines carry the same falling edge, so the shift is common to both paths at equal codes.
     - wake_first_pair at most 0.152 ps at the five corners (equal codes). Unequal codes not run. Open, review_rv5.
   * - RV5-6
     - A pd high pulse of 300 ps gives a runt flush of 0.58 V at ss and 1.62 V, near the flush devices' threshold, so gate mismatch could decide which line toggles.
     - medium
     - None. The pin table asks for pd high for at least 0.7 us.
     - Not run. Open, review_rv5.
   * - RV5-7
     - Every falling line-input edge now passes the 6 um series PMOS, so its mismatch adds to the offset.
     - low
     - None. Only the falling edge passes it, and rising edges carry the code.
     - path bench, 30 samples at tt, with the flush: gate sigma 0.47 ps (limit 1), IS1 3.02 and 3.41 ps, IS2 1.50 and 1.72 ps, out 0.74 ps, ld 5.09 ps (signoff sim, 2026-12-24). offset row: CI run (README).
   * - RV5-8
     - pd rising during the flush and falling again within one chain delay shortens or drops the second flush.
     - low
     - None, as RV5-6.
     - Not run. Open, review_rv5.
   * - RV5-9
     - The flush cells draw about 18 nA from vdd at ff, 125 C, 1.98 V with pd low.
     - low
     - None. The current does not pass the header, and the off-current row is judged with pd high.
     - leak bench with the flush: 2.169 uA at ff_hot against 2.164 uA before (row pd_current, at most 5 uA, signoff sim, 2026-12-23).
   * - RV5-10
     - With extracted kit cells, four delay cells ended the flush 3.95 ns after pd at ss_cold, and its pulse swallowed the first pair.
     - high
     - Three delay cells.
     - wake_pair_6ns at ss_cold: 11.77 ns, CI runs of commits 110db9d and 28be1aa.

Not reviewed
------------

The blender's restore pair (two series PMOS that pull the summing node up once
both inputs are low) was added after the second review, to hold the first
stage's phase error under 0.1 step at ff_hot. It has not been reviewed. It
also means that falling edges follow the later input and are not
interpolated. Only rising edges carry the code.
