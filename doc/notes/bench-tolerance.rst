Bench tolerance and the calibration step
========================================

The macro bench reads T_R from its calibration copy, and the calibration copy
differed from the lines' own T_R by about 3% in the first circuit (7.25 ps
against 7.05 ps in the dnl bench and 6.99 ps in trsup, all at tt). Two bench
effects made up that gap.

Failures
--------
- At ngspice's default truncation tolerance an edge after about 3.5 ns of
  flight came out up to 50 ps early. A scratch copy of the calibration line
  alone, read on the second edge at code 0 and at code 63, gave 3376 and
  3775 ps at the default, and 3426 and 3807 ps at reltol 1e-4, so its T_R was
  6.33 ps against 6.05 ps (4.5%). Repeated edges at one code also jittered by
  13 ps at the default.
- trsup read each code on the first edge after the operating point. That edge
  comes out late by up to 22 ps (3.6 LSB) at tt, by an amount that depends on
  the code, because some nodes of the line settle only over many cycles. The
  held-input case of the wake bench shows the same effect, 37 ps at ss_cold.

Fixes
-----
- trsup now reads each code on its second edge.
- The macro bench runs at trtol = 1. On the calibration copy alone this gave
  the same edges as reltol 1e-4 within 0.6 ps (3425.3 and 3807.6 ps) in 30 s
  against 38 s. Limiting the time step to 20 ps gave the same edges in 54 s.
- The macro's calibration copy gets four edge pairs in a deck of its own,
  130 ns long, ahead of the search, so the tighter tolerance costs it little.

Default against tight tolerance
-------------------------------
Run at tt with the recentred and extracted pair and the first circuit's
blenders, 2026-12-23, one run at a time on one core each. Times run from the deck being
written to its last log line.

.. list-table::
   :header-rows: 1

   * - bench
     - default
     - reltol 1e-4
     - trtol 1
   * - dnl, dnl_lsb
     - 0.458 LSB, 23 min
     - 0.492 LSB, 27 min
     - not run on this design
   * - macro at +150 ps, DCCB - DCCA and err_lsb
     - 27, 2.40 LSB, T_R 6.098 ps, 14 min
     - 26, 1.18 LSB, T_R 6.044 ps, 26 min
     - not run on this design
   * - macro at +150 ps, sig_a falling at 12 ns
     - 26, 1.34 LSB, T_R 6.083 ps, 17 min
     - 26, 1.19 LSB, T_R 6.047 ps, 36 min
     - 25, 0.32 LSB, T_R 6.077 ps, 15 min

The dnl figure moved by 0.034 LSB, under the 0.05 LSB that would call for the
tighter tolerance, so dnl stays at the default. The macro's err_lsb moved by
1.2 LSB, so the macro bench (and the droop rows, which run its deck) takes
trtol = 1. At trtol = 1 the last case read one code fewer than at reltol
1e-4; its calibration T_R sat 0.5% above reltol 1e-4's.

Truncation tolerance in the dnl and skew benches
------------------------------------------------
The dnl bench ran at the default truncation tolerance with its time step held
to 20 ps by the 20 ps print step, since ngspice takes the smaller of the print
step and a fiftieth of the run as its largest step. That was the slowest run of
CI and still not accurate enough. We ran its deck at ff_cold, the corner of
its worst figure, from the run folder of the final circuit, one core each,
2026-12-23 and 2026-12-24. The pair is the drawn, extracted one.

.. list-table::
   :header-rows: 1

   * - largest step, truncation tolerance
     - dnl_lsb
     - largest change of one edge against the tightest run
     - run time
   * - 20 ps, default (the bench as it was)
     - 0.496 LSB
     - 1.7 ps
     - 34 min, machine shared
   * - 50 ps, default
     - 1.779 LSB
     - not compared, 18 ps against the first row
     - 10 min
   * - 20 ps, trtol = 1 (tightest)
     - 0.176 LSB
     - reference
     - 22 min
   * - 0.1 ns, trtol = 1
     - 0.153 LSB
     - 1.0 ps
     - 15 min
   * - 0.5 ns, trtol = 1 (the macro bench's setting)
     - 0.175 LSB
     - 1.0 ps
     - 12 min

The default tolerance put single steps up to 2.2 ps off the tightest run, at
a T_R of 4.5 ps, and raised dnl_lsb by 0.32 LSB. At trtol = 1 the largest step
hardly matters, so the dnl bench now runs at trtol = 1 with steps of up to
0.5 ns, as the macro bench does, and takes about a third of its old time.
Edges of one run still scatter by about 1 ps against another setting, so a
dnl figure carries about 0.2 LSB of numerical uncertainty at ff_cold.

The skew bench uses the same setting. At tt it ran in 8.6 min against 21.6,
and skew_lsb read 2.33 LSB against 2.61, skew_spread_lsb 0.36 against 0.66
(``signoff sim signoff/bigpico.toml skew --corner tt``, 2026-12-24).

The offset bench keeps its 20 ps step. Its edges are tanh sources without
breakpoints, and at trtol = 1 with steps of up to 0.5 ns its first six
samples scattered from -28 to +41 ps, against a sigma of 5 ps before. The wake and power benches
were not changed or rerun.

Tight tolerance in place of fixed steps
---------------------------------------
Benches that held the step at 5 to 20 ps throughout spend most of their
points between edges. The same decks were run with a tight truncation
tolerance and a longer step limit, on the circuit with four flush cells and
the kit cells' plain netlists, and every printed figure was compared:

- path at trtol 0.1 and 0.2 ns in one transient, against fixed 5 ps: every
  delay of samples 1 and 2 at tt within 0.25 ps, in under half the time
  there. In the clean-clone CI run of commit 28be1aa its 35 runs took 41
  processor minutes against 33 in that of commit 110db9d, so the bench keeps
  its fixed 5 ps steps.
- blend at trtol 0.05 and 0.1 ns in one transient, against fixed 10 ps: each
  k within 0.006 step at tt (1.62 V) and ff_cold (1.98 V), the row figures
  within 0.003 step, in about half the time there. In the same CI run its 15
  runs took 101 processor minutes against 82, so the bench keeps its fixed
  10 ps steps.
- wake, the held and race cases at trtol 1 with steps of up to 0.5 ns: every
  figure the same at ss_hot in 15 minutes against 25. Kept. In the CI run of
  28be1aa every wake figure read as in that of 110db9d, in 50 processor
  minutes against 78. The plain case, which times the release, keeps its
  20 ps step.
- power with steps of up to 0.5 ns: 1.481 mW at tt against 1.475 mW with a
  20 ps step (CI runs of 28be1aa and 110db9d), 3.1 against 10.7 minutes.
  Kept.
- trsup at trtol 1 with steps of up to 0.5 ns: T_R within 0.03% of a 10 ps
  step at tt, and within 0.04% of a 5 ps step there. Kept. In the CI run of
  28be1aa T_R read 4.575 to 8.568 ps against 4.575 to 8.570, and its supply
  shift 5.02% against 5.04%, in 27 processor minutes against 48.
- history at trtol 0.1 with 0.2 ns, trtol 0.05 with 0.1 ns and trtol 0.1 with
  50 ps: the edges after the long low time moved by 13 to 17 ps, so
  history_lsb read 3.0 to 3.4 LSB against 0.30 LSB at tt. The bench keeps its
  fixed 10 ps step.
- offset at trtol 0.1 with 0.2 ns ran longer than with fixed 20 ps steps. Its
  bisection now starts from plus and minus 37.5 ps with seven halvings in
  place of 150 ps with nine, to the same grid of 0.59 ps. In the CI run of
  28be1aa every one of the 30 samples read the same offset as in that of
  110db9d, in 192 processor minutes against 259. A flip at either end of the
  window prints no figure, so the row fails.

Matrix solver: KLU tried and not kept
-------------------------------------
KLU in place of ngspice's default sparse solver (``.options klu``), on decks
from the run folder of the clean-clone CI run of commit 110db9d, one thread a
run, 2026-12-25:

- The macro deck at tt and +150 ps, cut to its first 150 ns: 305 s against
  393 s side by side, every printed edge the same within 0.1 ps.
- The dnl deck at tt: dynamic and true gmin stepping and source stepping all
  failed, and the transient operating point had not finished after 7
  minutes, where the default solver converges at once. The same at
  ss_cold, while ss_hot and ff_hot converged.
- The path deck of sample 1 at tt failed the same way.

An operating point that converges at some corners and samples and not at
others would make CI's run time a matter of luck, so every bench keeps the
default solver.
