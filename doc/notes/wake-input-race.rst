Input edges at release and the header's main stage
==================================================

Design
------
Each input gate is opened by its own enable, a kit o21a on the always-on
rail that is set by pd_n while its input is low and then holds itself until
pd rises (design note "Input held high when pd falls"). The header turns on in
two stages: a soft-start stage with its gate on pd, and a main stage whose
gate falls slowly through a weak stacked pull-down (design note "Header
inrush at release"). The pin table lets the first edge pair leave 6 ns after
pd falls.

Two wake bench additions cover the time just after release:

- Race cases. sig_a rises about 100 ps and 300 ps after pd falls, while its
  enable is still being set, stays high for 10 ns, and the pair follows 8 ns
  after its fall, at -20 and +20 ps. race_errors counts the runs whose detector
  outputs, read 1.5 ns after the later line output, do not name the leading
  path. A decision made by the early edge itself is not counted, because the
  controller discards its first cycle. Row wake_input_race, 0 at every corner.
- Header stages. In the plain case (pair 6 ns after release) the bench times
  the main stage's gate to 50% and to 10% of vdd, the rail's dip while that
  pair is in the lines, and adds a second pair 20 ns later. pair_error_ps is
  the change of the skew at the detector between the two pairs. Row
  wake_first_pair, at most 0.75 ps (a quarter of 3.0 ps, the smallest step that
  the specification allows).

Results
-------
``taskset -c 6 signoff sim signoff/bigpico.toml wake --corner tt``,
``--corner ss_hot`` and ``--corner ss_cold``, 2026-12-23, drawn pair
extracted in both paths, other blocks from their schematics. Times count from pd's fall at the macro's pin.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
   * - wake_ns (row wake, at most 20)
     - 10.07
     - 12.35
     - 11.71
   * - early_errors (row wake_held_input)
     - 0
     - 0
     - 0
   * - early sig_a edge, held out of its line
     - 77 ps
     - 71 ps
     - 38 ps
   * - early sig_a edge, entered its line
     - 278 ps
     - 271 ps
     - 238 ps
   * - race_errors (row wake_input_race)
     - 0
     - 1
     - 1
   * - main stage gate at 50% (main_half_ns)
     - 2.32 ns
     - 3.82 ns
     - 2.35 ns
   * - main stage gate at 10% (main_on_ns)
     - 5.94 ns
     - 9.51 ns
     - 5.51 ns
   * - first pair leaves (launch_ns)
     - 5.98 ns
     - 5.98 ns
     - 5.95 ns
   * - rail dip during the first pair (pair_droop_pct)
     - 0.72%
     - 0.80%
     - 0.76%
   * - pair_error_ps (row wake_first_pair)
     - 0.004
     - 0.006
     - 0.063

The bench took 11.8 minutes at tt, 10.6 at ss_hot and 11.4 at ss_cold on a
shared machine, against 3.3 minutes at tt in the CI run before these cases.

Early input edge
----------------
A scratch sweep of the edge time at ss_hot (wake deck cut to 4 ns, 2026-12-23)
shows that the enable itself resolves cleanly. Up to 71 ps the edge is held
out. At 121 ps the enable rises to 0.48 V and falls back, with the line input
at 1.4 mV. From 170 ps on the enable is set and the edge enters line a while
the rail is still coming up.

The wrong decisions at ss_hot and ss_cold are that last case, at +20 ps
(sig_b leading by 20 ps). Line a, which carried the early edge and its fall
on its own, delivered the pair's edge 5 ps ahead of line b at ss_hot and 0.3
ps behind it at ss_cold, instead of 20 ps behind, so the detector named path
a. This is the shift that the held-input note found for a line that carried a
falling edge alone 8 ns before the pair. The same edge at tt, and the edges
that were held out, were decided correctly.

The circuit was first left as it was and the row listed as missed. The flush
at release was then added (attempt record on the input edge at release), and
race_errors is 0 at all five corners in the clean-clone CI run of commit
c9c650a. The figures above are from before the flush.

First pair during the main stage's turn-on
------------------------------------------
At tt and ss_cold the main stage's gate is at 10% of vdd before the first
allowed pair leaves (40 ps and 0.44 ns before). At ss_hot it gets there 3.5 ns
after the pair leaves, so the pair
crosses the lines while the main stage is still turning on (its gate is past
50% already at 3.82 ns). The rail was at 99.9% of vdd at launch in all three runs.
The dip while that pair is in the lines was 0.80% at ss_hot, inside the plan's 1% droop
budget and well under the 2% that the review estimated for the soft-start
stage alone, and the pair's skew at the detector moved by 0.006 ps against
the pair 20 ns later (0.063 ps at ss_cold, the largest of the three).

The ff corners were run only in the CI run of commit c5d7583, which was stopped unfinished: no wrong decision in the race cases, and a first-pair error of 0.060 ps at ff_cold and 0.43 ps at ff_hot.

Three attempts on the race, and the flush at release that was kept, are recorded in the attempt record "Input edge at release: attempts".
