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
trsup and macro benches at the six crossings on commit 0d3190b was stopped
after 40 minutes to free the machine, and only its macro run at ff, 1.62 V and
125 C with low passives finished (0.46 LSB at +150 and -150 ps, gain error
0.91%).

Final circuit
-------------
``make crossings`` on the circuit of commit 65e3c23 (the circuit that the
final CI run judges; later commits changed benches, documents and the blender's unused default sizes only), 2026-12-23, on four
cores, then at low priority beside the final CI run. The pair is the drawn,
extracted one.

.. list-table::
   :header-rows: 1

   * - crossing
     - T_R over 1.62 to 1.98 V
     - T_R shift (limit 6%)
     - DNL (limit 0.7 LSB)
     - macro error at +150 and -150 ps (limit 3 LSB)
     - gain error (printed)
   * - ss, 1.98 V, -40 C, high passives
     - 5.47 to 5.60 ps
     - 2.32%
     - 0.37 LSB
     - 0.95 LSB
     - 1.03%
   * - ff, 1.62 V, 125 C, low passives
     - 7.01 to 7.33 ps
     - 4.51%
     - 0.17 LSB
     - 0.65 LSB
     - 1.05%
   * - sf, 1.80 V, 27 C
     - 5.67 to 5.73 ps
     - 1.22%
     - 0.24 LSB
     - 0.93 LSB at both
     - 1.54%
   * - fs, 1.80 V, 27 C
     - 6.29 to 6.59 ps
     - 4.66%
     - 0.25 LSB
     - 0.89 LSB at both
     - 1.07%
   * - ss, low MIM and resistance, 1.62 V, 125 C
     - 7.80 to 8.30 ps
     - 6.25%, missed
     - 0.15 LSB
     - 1.00 LSB at both
     - 0.22%
   * - ff, high MIM and resistance, 1.98 V, -40 C
     - 4.72 to 4.82 ps
     - 2.20%
     - 0.48 LSB
     - 0.67 LSB at both
     - 0.87%

The macro runs took 15 to 25 minutes each on four shared cores. Those at sf
and -150 ps and at fs ended without a result while they ran at low priority
beside the final CI run (their logs stop inside the transient), and the runs
still going at ff with high passives and at ss with low passives (-150 ps)
were ended to free the machine for that CI run. The six missing runs were
made on 2026-12-24 with ``signoff sim signoff/crossings.toml macro --corner
fs,ff_cold_large_passives`` and ``--corner sf,ss_hot_small_passives --at
skew=-1.5e-10``, two cores each, 12 to 25 minutes a run, on the same circuit
before the flush at release went in. Every macro point now has a result, and
every one meets the row, the worst being 1.00 LSB at ss with low passives.
The signoff verdict of this configuration was not reached in one run, and
the DNL column predates the dnl bench's tighter tolerance (note on bench
tolerance), so it was read at the default tolerance.
Every crossing run here had the macro's kit cells from the kit's plain
netlists. The crossings were not run again with the kit cells extracted or
with the flush's three delay cells (design note on the flush pulse through
the lines).

The T_R shift at ss with low passives is still missed, at 6.25% against 6%
(6.51% before the coarse drivers). T_R falls steadily with supply there, from
8.30 ps at 1.62 V to 7.80 ps at 1.98 V, so the long line gains on the short
one as the supply rises. ss_hot with nominal passives reads 5.11% the same
way. A retuned balance (the short cell's pull-up) would trade this crossing
against the cold crossings, where T_R rises from 1.62 to 1.80 V, and needs a new
layout and a run at every corner. Three such trims are recorded in the
attempt record on T_R's supply shift. The long cell's pull-up at 40 um meets
6% at this crossing and at the five corners, but it moves T_D by about 10%
and was not built, so the item stays pending with its figure.
