Run times
=========

Taken from the CI run of a fresh clone on 2026-12-23 (``.ci/run`` with an empty
HOME, 8 cores, commit 95efb63): 67 minutes of wall time for the whole of
``make test``, against an aim of 60 minutes. That run ended SIGNOFF FAIL on
``signoff/bigpico.toml`` only because its pending list still held the first
circuit's rows; the list was then rewritten from that run's report, with no
change to a circuit. ``signoff/ddlp.toml`` did not run in it, because
``make test`` stops at the first failed configuration. It ended SIGNOFF PASS
on the same sizes in a separate run that day (about 16 minutes on two shared
cores, most of it the planted fault's rerun of its three corners). Its benches
take under a minute each, so a passing CI run should take about 4 minutes
more than the 67 (an estimate, not a measured run).

Each run's time is from its deck being written to its last log line, read
from the files in ``build/signoff/bigpico/spec``. The dnl runs (27 minutes
each) and the macro runs (14 to 22 minutes each, 15 of them with the droop
rows) are the long tail. Processor time is about 540 minutes.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - at tt (min)
     - at ff_cold (min)
     - all runs (min)
   * - macro (function rows, gain, margin)
     - 11
     - 14.4 and 14.9
     - 20.8 and 22.4
     - 166.5
   * - dnl
     - 5
     - 26.4
     - 27.2
     - 133.7
   * - offset
     - 30 samples at tt
     - 1.6 to 2.2 each
     -
     - 56.4
   * - droop (macro deck)
     - 4
     - 15.6 and 16.4
     -
     - 52.5
   * - blend
     - 15
     - 2.4 to 2.7 each supply
     - 2.2 to 2.5 each supply
     - 36.0
   * - wake
     - 5
     - 4.9
     - 5.5
     - 25.3
   * - trsup
     - 5
     - 3.1
     - 3.3
     - 15.5
   * - droop_step
     - 5
     - 2.2
     - 3.0
     - 12.7
   * - path
     - 35 (30 samples at tt, and one run per corner)
     - 0.3 to 0.5 each
     - 0.4
     - 12.4
   * - history
     - 5
     - 1.5
     - 1.4
     - 6.6
   * - pdet
     - 5
     - 1.1
     - 1.0
     - 5.2
   * - power
     - 1
     - 5.1
     -
     - 5.1
   * - ddlp
     - 5
     - 0.7
     - 0.7
     - 3.6
   * - hdr
     - 5
     - 0.4
     - 0.4
     - 2.0
   * - ddlp_powerup, cells, bufline, leak
     - 16
     - 0.1 to 0.3
     - 0.1 to 0.2
     - 1.8

The macro bench now runs at trtol = 1 (note on bench tolerance), and its
calibration copy idles after four edge pairs. CI is over its 60-minute aim by
7 minutes. The next saving is the dnl bench, whose 64 cycles run the whole
macro with both paths at the same code.

Tolerance
---------

trsup, ddlp and cells set reltol 1e-4 and the macro bench (with the droop
rows) trtol 1; the others run at ngspice's default. The dnl and macro benches
were run at tt at the default and at reltol 1e-4: the dnl figure moved by
0.034 LSB and the macro's err_lsb by 1.2 LSB, so only the macro bench was
tightened. The figures and run times are in the note on bench tolerance. In
the CI run the calibration copy read 6.05 ps at tt, and trsup 6.02 ps at
1.80 V (0.5% apart).
