Run times
=========

Taken from the CI run of a fresh clone on 2026-12-23 (``.ci/run`` with an
empty HOME, 8 cores, commit 0d3190b): 45 minutes of wall time for the whole
of ``.ci/run``, 45 of them in the sign-off of ``signoff/bigpico.toml``,
against the aim of 60 minutes. That run ended SIGNOFF FAIL on
``signoff/bigpico.toml``, on the dnl row and on a gain figure that the
pending list did not hold, so ``make test`` stopped there and
``signoff/ddlp.toml`` did not run in it. ``signoff/ddlp.toml`` ended SIGNOFF
PASS in a separate ``signoff run`` on the same circuit that day, about 4
minutes on two cores shared with other runs. The CI run of the final commit
is named in the README.

Each run's time is from its deck being written to its last log line, read
from the files in ``build/signoff/bigpico/spec``. Processor time is about
360 minutes, against 540 in the CI run of commit 95efb63. A crossings run
at low priority on four cores shared the machine for most of this run,
and other runs shared it during the earlier one, so the two sets of times are
not a like-for-like comparison.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - at tt (min)
     - longest (min)
     - all runs (min)
   * - macro (function rows, gain, margin)
     - 11
     - 11.1 and 10.4
     - 15.1
     - 116.6
   * - dnl
     - 5
     - 16.6
     - 16.6
     - 80.0
   * - offset
     - 30 samples at tt
     - 1.3 to 1.6 each
     - 1.6
     - 41.8
   * - droop (macro deck)
     - 4
     - 10.7 and 10.8
     - 10.8
     - 36.7
   * - blend
     - 15
     - 1.3 each supply
     - 1.6
     - 21.4
   * - wake
     - 5
     - 3.3
     - 3.3
     - 15.4
   * - trsup
     - 5
     - 2.1
     - 2.4
     - 10.9
   * - path
     - 35 (30 samples at tt, and one run per corner)
     - 0.3 each
     - 0.3
     - 9.8
   * - droop_step
     - 5
     - 1.4
     - 1.6
     - 7.6
   * - history
     - 5
     - 1.3
     - 1.3
     - 6.3
   * - pdet
     - 5
     - 0.8
     - 0.8
     - 4.1
   * - power
     - 1
     - 3.1
     - 3.1
     - 3.1
   * - hdr, ddlp, bufline, cells, ddlp_powerup, leak
     - 26
     - 0.1 to 0.3
     - 0.3
     - 4.1

Tolerance
---------

trsup, ddlp and cells set reltol 1e-4 and the macro bench (with the droop
rows) trtol 1; the others run at ngspice's default. The dnl and macro benches
were run at tt at the default and at reltol 1e-4: the dnl figure moved by
0.034 LSB and the macro's err_lsb by 1.2 LSB, so only the macro bench was
tightened. The figures and run times are in the note on bench tolerance. In
the CI run of commit 95efb63 the calibration copy read 6.05 ps at tt, and trsup 6.02 ps at
1.80 V (0.5% apart).

Benches added after that run
----------------------------

The skew bench and the wake bench's new cases were timed with ``signoff sim``
on a machine shared with other runs (2026-12-23). There the macro took about
1.4 s of processor time per ns of transient, against about 0.8 s for the dnl
bench in the CI run above.

.. list-table::
   :header-rows: 1

   * - bench
     - tt (min)
     - ss_hot (min)
     - ss_cold (min)
     - ff_cold (min)
   * - skew
     - 21.6
     - 17.7
     - not run
     - 23.4
   * - wake, with the race and header cases
     - 11.8
     - 10.6
     - 11.4
     - not run

Run of the final circuit
------------------------
The project's CI run of commit 03198b9 took 59 minutes in all. The clean-clone
CI run of commit c5d7583 here (``.ci/run`` with an empty HOME, 8 cores,
2026-12-23) was stopped unfinished after about 95 minutes. For its first
45 minutes it shared the machine with a crossings run at low priority, and
for the next 30 with seven ``signoff sim`` runs. Run times read from its folders
(deck written to last log line):

.. list-table::
   :header-rows: 1

   * - bench
     - runs finished
     - minutes each
   * - dnl
     - 3 of 5
     - 39; the runs at tt and ff_cold passed the 40-minute time-out
   * - offset (30 samples, the bench reading later pairs)
     - 30
     - 4 to 6, and 11 to 12 while the other runs shared the machine
   * - trsup
     - 5
     - 5
   * - wake (with the race and header cases)
     - 5 started
     - 8 to 16
   * - power
     - 1
     - 7

The same benches took about half as long in the CI run of commit 0d3190b,
so this machine ran about twice slower. The time-outs in
``signoff/bigpico.toml`` were raised to leave room for it (dnl and macro
100 minutes). On the machine of the 59-minute run we expect the added
processor time (offset about twice, the skew bench at three corners, the
wake and history cases) to take the whole run past the 60-minute aim. This
was not measured.

Clean-clone CI run of commit c9c650a
------------------------------------
``.ci/run`` on a fresh clone with an empty HOME, 8 cores, nothing else
running, 2026-12-24: 72.6 minutes of wall time, of which 72.2 in the sign-off
of ``signoff/bigpico.toml``. It ended SIGNOFF FAIL there on one item, the
pending row of path_is1_sigma_full, which the run met; ``make test`` then
stopped, so ``signoff/ddlp.toml`` ran separately in the same clone afterwards
(DRC, LVS and its row, a few minutes). The project's CI run of commit db09635
took 88 minutes (5259 s). Both are over the 60-minute aim. Run times below
are from deck written to last log line, with all eight cores busy:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes each
     - processor minutes
   * - macro
     - 11
     - 11.0 to 21.2
     - 169
   * - offset
     - 30
     - 3.4 to 4.0
     - 107
   * - dnl (trtol 1, steps of up to 0.5 ns)
     - 5
     - 15.0 to 17.0
     - 79
   * - droop (macro deck)
     - 4
     - 9.9 to 15.0
     - 49
   * - wake
     - 5
     - 6.6 to 7.2
     - 35
   * - blend
     - 15
     - 1.8 to 2.6
     - 31
   * - skew (trtol 1, steps of up to 0.5 ns)
     - 3
     - 8.9 to 9.9
     - 28
   * - history
     - 5
     - 5.1 to 5.5
     - 26
   * - trsup
     - 5
     - 2.7 to 2.8
     - 14
   * - path
     - 35
     - 0.3 to 0.5
     - 13
   * - droop_step
     - 5
     - 1.9 to 2.4
     - 10
   * - pdet, power, hdr, ddlp, leak, bufline, cells, ddlp_powerup
     - 32
     - 0.1 to 4.7
     - 15

About 590 processor minutes in all. The macro and droop runs (the
controller co-simulated over a linear search) and the 30 offset samples are
two thirds of it, so the next cut of CI time has to come from those benches.

Clean-clone CI run of commit 110db9d
------------------------------------
``.ci/run`` on a fresh clone with an empty HOME, 8 cores, 2026-12-25: 177
minutes of wall time (``/usr/bin/time``), of which 175 in the sign-off of
``signoff/bigpico.toml``, and 1,391 processor minutes of user and system
time. It ended SIGNOFF OPEN on ``signoff/bigpico.toml`` and SIGNOFF PASS on
``signoff/ddlp.toml``. For about 11 of those minutes a copy of one dnl deck
ran beside it as a ninth process. Run times below are from deck written
to last log line:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes each
     - processor minutes
   * - macro
     - 11
     - 25.3 to 50.1
     - 392
   * - offset
     - 30
     - 7.5 to 10.3
     - 259
   * - dnl
     - 5
     - 33.5 to 40.9
     - 186
   * - droop (macro deck)
     - 4
     - 24.4 to 35.5
     - 123
   * - blend
     - 15
     - 4.7 to 7.0
     - 82
   * - wake
     - 5
     - 14.5 to 17.3
     - 78
   * - history
     - 5
     - 13.2 to 15.1
     - 72
   * - skew
     - 3
     - 20.0 to 23.1
     - 65
   * - trsup
     - 5
     - 8.2 to 10.4
     - 48
   * - path
     - 35
     - 0.7 to 1.3
     - 33
   * - droop_step
     - 5
     - 5.3 to 6.2
     - 29
   * - power, pdet, hdr, ddlp, bufline, leak, cells, ddlp_powerup, fault
     - 33
     - 0.1 to 10.7
     - 30

This machine ran every bench 2.2 to 3.4 times slower than the one that timed
commit c9c650a: the benches that hold the macro (macro, droop, offset, dnl,
wake, skew) 2.2 to 2.5 times, and those without its kit cells (blend, path,
history, droop_step, trsup) 2.5 to 3.4 times. The same machine, on its own, timed
both circuits with ``signoff sim signoff/bigpico.toml BENCH --corner tt``
side by side: the macro bench at +150 ps took 22.5 minutes with the kit
cells extracted and the three-cell flush against 21.9 minutes before
(2.6% more), and the power bench 7.98 against 7.77 minutes (2.7% more). Both
include the kit cells' extraction, about 10 seconds a call. The project's
CI run of that submission (commit 0004ea9, with the benches and circuit of
110db9d) did not finish within its 120 minutes: it was stopped during the
sign-off of ``signoff/bigpico.toml``, where the project's CI run of commit
3f1cb59 had taken 99 minutes (5936 s) in all.

Cuts after that time-out
------------------------
No circuit, row, corner or sample changed.

.. list-table::
   :header-rows: 1

   * - bench
     - change
     - before and after (runs)
   * - macro, droop
     - the calibration copy in a deck of its own (130 ns, one line) ahead of
       the search (``benches/macro/run.py``); the search's code bits through
       the output stage of a kit buf_2
     - 206 processor minutes against 515; the same codes at every corner and
       skew; the rows' figures in the README
   * - offset
     - bisection from plus and minus 37.5 ps in place of 150 ps, seven
       halvings in place of nine, to the same 0.59 ps; eight pairs and 149 ns
       in place of ten pairs and 189 ns
     - 192 processor minutes against 259; all 30 offsets the same
   * - wake (held and race cases), power, trsup
     - tight truncation tolerance with longer step limits in place of fixed
       steps (note on bench tolerance)
     - 80 processor minutes against 137
   * - blend, path
     - the same, in one transient each; not kept
     - 142 processor minutes against 114; both decks are back as they were

Before and after are the clean-clone CI runs of commits 110db9d and 28be1aa.
The benches with mismatch samples (offset, path) keep whole kit buffers on
their code bits, since their device order sets the draws. KLU in place of
the default solver was tried and not kept (note on bench tolerance).

The calibration copy's T_R moved by -0.32 to +0.28% over the corners and the
leading path's own step by -0.28 to +1.06%: the end-point differences of
both moved by under 0.5 ps at ss_cold, where the gain row's figure moved
from 3.39 to 3.80%. Edges at trtol = 1 scatter by up to about 1 ps between
runs of different step sequences (section Truncation tolerance in the dnl
and skew benches of the note on bench tolerance).

Clean-clone CI run of commit 28be1aa
------------------------------------
``.ci/run`` on a fresh clone with an empty HOME, 8 cores, 2026-12-25: 122 minutes of wall time
(``/usr/bin/time``), of which about 121 in the sign-off of
``signoff/bigpico.toml``, and 956 processor minutes of user and system time,
against 177 and 1,391 minutes in that of commit 110db9d on the same
machine. Nothing else ran beside it, except a ``signoff sim`` of the blend
bench during its last two minutes (the sign-off of ``signoff/ddlp.toml``). It ended SIGNOFF OPEN on ``signoff/bigpico.toml`` and SIGNOFF PASS
on ``signoff/ddlp.toml``. Run times below are from deck written to last log
line (for macro and droop, from the calibration deck written to the search's
last log line):

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes each
     - processor minutes
   * - offset
     - 30
     - 5.6 to 8.1
     - 192
   * - dnl
     - 5
     - 34.4 to 40.1
     - 183
   * - macro
     - 11
     - 10.0 to 19.6
     - 157
   * - blend (one transient, since undone)
     - 15
     - 6.1 to 8.2
     - 101
   * - skew
     - 3
     - 17.7 to 20.4
     - 57
   * - history
     - 5
     - 10.6 to 11.6
     - 55
   * - wake
     - 5
     - 9.5 to 10.7
     - 50
   * - droop (macro bench)
     - 4
     - 10.0 to 14.3
     - 48
   * - path (one transient, since undone)
     - 35
     - 0.9 to 1.5
     - 41
   * - trsup
     - 5
     - 4.3 to 6.0
     - 27
   * - droop_step
     - 5
     - 3.9 to 4.9
     - 21
   * - pdet, hdr, power, ddlp, leak, bufline, cells, ddlp_powerup
     - 28
     - 0.1 to 3.1
     - 22

The benches that did not change ran 1 to 28% faster than in the run of
110db9d (dnl 183 against 186, droop_step 21 against 29), so part of the cut
is the machine. With blend and path back as they were, the same run would
take about 30 processor minutes less. The project's CI machine was not
timed.
