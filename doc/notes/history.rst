Delay history
=============

A path's delay should not depend on how long its input was low. The history
bench times one dcdl at codes 0 and 63 on the rising edge that follows 8 ns
(the shortest allowed) and 11 ns (the longest) of low time, and prints the
larger change in steps. The project's row holds it to a quarter of T_R.

Results
-------
CI run of a fresh clone, 2026-12-23, extracted pair:

.. list-table::
   :header-rows: 1

   * - corner
     - history
   * - tt
     - 0.17 LSB
   * - ss_cold
     - 0.76 LSB
   * - ss_hot
     - no value (the transient ended before the second output edge)
   * - ff_cold
     - 0.10 LSB
   * - ff_hot
     - 0.17 LSB

The bench's transients were then lengthened by 6 ns, so that ss_hot reads
its second edge too. Rerun at ss_hot and ss_cold (``signoff sim
signoff/bigpico.toml history --corner ss_hot,ss_cold``, 2026-12-23): 0.56 LSB
at ss_hot and 0.76 LSB at ss_cold, unchanged.

What is known
-------------
- The first edge after the operating point, an infinitely long low time,
  comes out up to 22 ps late at tt (calibration-copy scratch bench) and about
  37 ps at ss_cold (wake bench, held-input case). Between 8 and 11 ns the
  difference is small except at ss_cold, so some node settles over tens of
  nanoseconds, slowest when cold.
- The demo's 23 against 22 codes in the first circuit (both inputs falling at
  10.6 ns, or sig_a at 12 ns) is of the same size as this effect.

The node that has not settled was not found. Candidates are the summing
nodes of the blenders, whose restore pair only acts once both inputs are low,
and the inner nodes of the blenders' disabled legs. A bench that saves those
nodes over one period at ss_cold is the next step. The row stays open.
