First-stage legs and the coarse steps
=====================================

Failure
-------
With matched legs in the first stage (0.84/1 um input NMOS, 1.68/0.15 um
enable, four times the first circuit's gate area), the dnl bench at tt read
0.83 LSB against 0.7 (``signoff sim ... dnl --corner tt``, trtol 1,
2026-12-23). The largest step errors sit at coarse boundaries, worst from code
55 to 56, where the step was 1.2 ps against a T_R of 6.06 ps.

Cause
-----
A second-edge sweep of one dcdl over the boundary codes (a scratch bench with
the same input gate, codes and load as the path bench) split it by stage:

.. list-table::
   :header-rows: 1

   * - IS1 legs
     - IS2 legs
     - step 55 to 56 (ps)
     - step 7 to 8 (ps)
   * - matched
     - matched
     - 1.2
     - 5.5
   * - first circuit
     - matched
     - 4.2
     - 3.7
   * - matched
     - first circuit
     - 1.2
     - 5.4
   * - first circuit
     - first circuit
     - 4.5
     - 3.9

Only the first stage's legs matter. An enabled leg loads sd or ld more than
an idle one, and from code 55 to 56 the even blender moves from phase 6 to 8,
so ld gains two enabled legs. With four times the gate area each leg moves ld
by more, and the step from phase 6 to phase 7 came out about 4.5 ps short.
The blend bench's k sweep did not show it, because it reads the first edge
after the operating point and holds the other blender's weight still.

Fix
---
IS1 went back to the first circuit's legs, MIM and inverter. IS2 keeps the
matched legs, which see no change of enabled count on ye and yo. The cost is
IS1's mismatch (offset breakdown note).

Later
-----
The coarse drivers now give the first stage its own sharp copies of sd and
ld, and balance blenders hold the count of enabled legs on each driver, so
the count no longer reaches the pair (note on the coarse drivers). The first
stage's legs then grew to 0.6/0.7 um with 1.2 um enables.
