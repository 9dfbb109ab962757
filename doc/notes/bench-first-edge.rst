First edge after the operating point
====================================

Failure
-------
The first dnl run at tt read 1.10 LSB of DNL at code 0 to 1.

Cause
-----
The first edge after ngspice's operating point comes out about 1 LSB later
than the steady-state edges, as a blender node that has had a whole cycle to
recover differs from its DC value. Which node is still settling has not been
found.

Fix
---
The dnl bench spends one cycle at code 0 before the first measured edge. The
trsup and blend benches time first edges at every point, so their differences
are consistent. The macro's calibration line measures its second and seventh
edges.

Offset bench and code steps
---------------------------
The offset bench used to start a fresh transient for each of its nine
bisection steps and read the decision of the first pair after the operating
point. The search never reads such a pair, and no bench timed the edge that
the search does read, the first one after a code step.

Offset bench
~~~~~~~~~~~~
The bisection now runs in one transient of ten pairs, 20 ns apart as in
operation (rise 1 ns into the period, sig_a later by the skew, both falling
at 11 ns). The first pair is not read. The transient stops 7.5 ns after each
later launch, reads the latch, and sets the next pair's skew. The window
(plus and minus 150 ps) and the nine steps are unchanged.

- The skew sits on a DC source (1 V to 1 ns) that is altered between pairs.
  The raw edges are tanh B-sources ahead of the 200 ohm source resistance and
  kit buffer, as in the pdet bench, because a pulse source altered during a
  run keeps the breakpoints of its old timing.
- The time step stays limited to 20 ps by ``tran 20p``, so a run costs in
  proportion to its simulated time: 189 ns against nine 9 ns transients.
- On the shared machine, one sample at a time on one core, the old bench
  took 2.8 to 3.0 min a sample and the new one 5.9 min (nominal devices).
  A scratch version that kept one transient per step and read its second
  pair took 6.2 and 6.7 min for samples 1 and 2, so it was not kept. It
  read the same offsets as the old bench on those two samples (-2.05 and
  -13.77 ps), which suggests that the late first edge is shared by both
  paths at codes 0 and 0.

The deck's netlist changed, and mismatch is drawn per netlist, so sample k
of the old and new benches need not hold the same draw. Only the statistics
are compared.

.. list-table::
   :header-rows: 1

   * - run (extracted pair, tt, 2026-12-23)
     - samples
     - mean
     - sigma
     - abs(mean) + 3 sigma
   * - old bench, CI run of commit 0d3190b (blenders before the symmetric
       restore and the second-stage change)
     - 30
     - not kept
     - not kept
     - 24.5 ps
   * - old bench on the present circuit, ``signoff sim`` of a scratch
       configuration that differs only in the deck, ``--corner tt --samples
       30``, stopped after 10 samples for time
     - 10
     - -2.46 ps
     - 7.11 ps
     - 23.8 ps (sample sigma, computed by hand)
   * - new bench, ``signoff sim signoff/bigpico.toml offset --corner tt
       --samples 30``, stopped after 27 samples for time
     - 27
     - -1.94 ps
     - 5.11 ps
     - 17.3 ps (sample sigma, computed by hand)
   * - new bench, CI run of commit c5d7583 (fresh clone, empty HOME), its 30
       offset runs read from their logs before the run finished
     - 30
     - -1.84 ps
     - 5.00 ps
     - 16.8 ps (sample sigma, computed from the logs)
   * - new bench with the flush at release in the input gates, clean-clone
       CI run of commit c9c650a, judged by signoff
     - 30
     - -1.48 ps
     - 7.03 ps
     - 22.6 ps

The new bench meets the offset row on the samples that ran, with a margin
of 22.7 ps to the specification's 40 ps, and on all 30 samples of the CI
run with 16.8 ps. That CI run was stopped before signoff judged the row.
Its sigma came out lower than the old bench's on the same circuit (5.00
against 7.11 ps), but with 10 samples of the old bench and different draws
we do not read a cause into that. Samples ran two at a time on two cores,
about 6 min each.

Code steps
~~~~~~~~~~
The history bench has a third case. Its two lines run on a 20 ns train of
eight pulses, and each steps its code 9 ns before the 3rd, 5th and 7th edges,
as the search does on the falling clk edge (line at 0: 0 to 63, 63 to 7,
7 to 8; line at 63: 63 to 0, 0 to 31, 31 to 32). The first edge after each
step is timed against the next edge at the same code, one period later.
T_R comes from the two lines' second edges, at codes 0 and 63. The larger
difference, in steps, is ``step_history_lsb``, and the project's
step_history row holds it to a quarter of T_R at every corner, like the
history row. The low-time cases put the train and the code steps past their
own end, and their figures were unchanged (0.2464 LSB at tt with the old and
the new deck).

Runs of ``signoff sim signoff/bigpico.toml history --corner CORNER``,
extracted pair, 2026-12-23, first edge after the step minus the steady edge:

.. list-table::
   :header-rows: 1

   * - step
     - tt
     - ss_hot
   * - 0 to 63
     - 0.00 ps
     - 0.00 ps
   * - 63 to 0
     - 0.00 ps
     - 0.00 ps
   * - 63 to 7
     - -0.03 ps
     - -0.04 ps
   * - 0 to 31
     - 0.03 ps
     - -0.06 ps
   * - 7 to 8
     - 0.00 ps
     - 0.00 ps
   * - 31 to 32
     - 0.00 ps
     - 0.00 ps
   * - T_R
     - 5.97 ps
     - 8.58 ps
   * - step_history
     - 0.005 LSB
     - 0.007 LSB
   * - history (low time, unchanged)
     - 0.246 LSB
     - 0.417 LSB

Both corners meet the row by far. A code step 9 ns ahead of the edge
leaves nothing behind on a steady supply, which agrees with the scratch runs
in the note on the error budget. The row was not run at ss_cold, ff_cold or
ff_hot. The code-step case adds 150 ns of transient at a 10 ps step to the
65 ns of the low-time cases. The deck took 10.6 min at ss_hot with three runs
on two cores, so its time-out went from 5 to 25 min.
