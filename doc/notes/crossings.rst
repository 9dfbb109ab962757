Crossings of the specification's ranges
=======================================

``make crossings`` runs ``signoff/crossings.toml`` outside CI, with corners of
its own: ss at 1.98 V and -40 C, ff at 1.62 V and 125 C, sf and fs at 1.80 V
and 27 C, ss devices with low MIM and resistance at 1.62 V and 125 C, and ff
devices with high MIM and resistance at 1.98 V and -40 C. Its rows hold the
specification's limits on trsup, dnl and macro. The pair is the drawn,
extracted one.

Run
---
``signoff sim signoff/crossings.toml trsup dnl`` on 2026-12-23. The macro bench
(function at +150 and -150 ps) was not run at the crossings for lack of time.

trsup sets its own supply (1.62 to 1.98 V), so at the first two crossings it
repeats the ss_cold and ff_hot corners of the main configuration, and only the
other four are new. dnl runs at each crossing's own supply, and is met at all
six.

.. list-table::
   :header-rows: 1

   * - crossing
     - T_R over 1.62 to 1.98 V
     - T_R shift (limit 6%)
     - DNL (limit 0.7 LSB)
   * - ss, 1.98 V, -40 C
     - 5.52 to 5.64 ps
     - 2.22%
     - 0.47 LSB
   * - ff, 1.62 V, 125 C
     - 7.06 to 7.40 ps
     - 4.71%
     - 0.59 LSB
   * - sf, 1.80 V, 27 C
     - 5.73 to 5.79 ps
     - 1.04%
     - 0.40 LSB
   * - fs, 1.80 V, 27 C
     - 6.33 to 6.65 ps
     - 4.92%
     - 0.63 LSB
   * - ss, low MIM and resistance, 1.62 V, 125 C
     - 7.86 to 8.39 ps
     - 6.51%, missed
     - 0.58 LSB
   * - ff, high MIM and resistance, 1.98 V, -40 C
     - 4.76 to 4.86 ps
     - 2.06%
     - 0.53 LSB

Misses
------
- T_R shift at ss with low MIM and resistance, 6.51% against 6%, where ss_hot
  with high passives reads 5.27%. We expect the smaller MIMs to leave the
  cells' own gate and drain capacitance a larger share of each node, which
  moves the two lines' supply balance, but no run has isolated it. It is a
  pending row of the project's own.

Later: coarse drivers
---------------------
The figures above were run before the coarse drivers went in. A run of the
trsup and macro benches at the six crossings on commit 0d3190b (``signoff sim
signoff/crossings.toml trsup macro``, 2026-12-23, at low priority beside a CI
run) was stopped after 40 minutes to free the machine. Only the macro at ff,
1.62 V and 125 C with low passives finished: 0.46 LSB of error at +150 and
-150 ps, against 3, with a gain error of 0.91%. Its trsup runs and the other
crossings have no figure, and nothing was run at the crossings with the
final restore. The crossing_tr_supply and crossings pending items stay open.
