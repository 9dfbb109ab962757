Run times
=========

Taken from the first CI run of a fresh clone on 2026-12-22 on 8 cores
(``.ci/run``): 35.2 minutes of wall time, 275 minutes of processor time. The
second run, on the final commit, took 38.2 minutes and 299 minutes. Each run's time is
from its deck being written to its last log line, read from the files in
``build/signoff/bigpico/spec``. The CI aim of 30 minutes is missed by 5 to 8
minutes; the dnl and macro runs are the long tail.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - at tt (min)
     - at ff_cold (min)
     - all runs (min)
   * - macro
     - 11
     - 10.1 each skew
     - 13.0 and 12.3
     - 99.7
   * - dnl
     - 5
     - 20.9
     - 21.0
     - 101.7
   * - offset
     - 30 samples at tt
     - 1.0 to 1.4 each
     -
     - 34.7
   * - blend
     - 15
     - 1.3 each supply
     - 1.4 each supply
     - 20.4
   * - trsup
     - 5
     - 1.1
     - 1.0
     - 4.6
   * - pdet
     - 5
     - 0.9
     - 0.9
     - 4.3
   * - power
     - 1
     - 3.7
     -
     - 3.7
   * - wake
     - 5
     - 0.7
     - 0.7
     - 3.4
   * - ddlp
     - 5
     - 0.6
     - 0.5
     - 2.7
   * - hdr
     - 5
     - 0.4
     - 0.3
     - 1.7
   * - leak
     - 1 at ff_hot
     -
     -
     - 0.2
   * - cells, ddlp_powerup, bufline
     - 5 each
     - 0.1
     - 0.1
     - 1.3

The planted fault reran the leak bench at ff_hot in 10 s.

Tolerance
---------

These benches run at ngspice's default tolerance except trsup, which sets
reltol 1e-4. On the ddlp bench the default moved T_D at tt from 358.4 to
361.4 ps (reltol 1e-4) to 350.0 to 354.9 ps, and its shift from 0.83% to
1.39%. The macro's calibration copy reads T_R 7.25 ps at tt where the dnl
bench reads 7.05 ps on the macro's own lines, and trsup 6.99 ps at 1.80 V.
Tightening the macro and dnl benches would roughly double their run times.
