Rail sharing between the two paths
==================================

Both delay lines, their coarse drivers and blenders, and the detector run
from the gated rail vddv behind the header. Every edge that one path carries
draws charge from that rail, so a path's delay can depend on where its edge
sits against the other path's edges, and that dependence moves with skew and
code.

Bench
-----
The skew bench holds the macro's analog part (bigpico through
``macro_at_codes``, both codes set by the bench) on its own gated rail, with
pd low from the start. Each transient runs 20 ns cycles, and its first cycle
only settles the lines after the operating point and is never read.

- Two reference transients, at codes 0 and 63 in both paths. sig_b skips
  cycle 1 and sig_a skips cycle 3, so path a is timed on cycle 1 and path b on
  cycle 3, each with the other path idle and after a cycle of its own. Each
  path's T_R is its own (d63 - d0)/63, and T_D is 64 times the mean of the two.
- Two sweep transients of 18 cycles, at codes 0 and 63 in both paths. Cycle j
  carries the skew (j - 9) T_D/8, so the skew runs from -T_D to +T_D in 17
  points. Each input takes half of the skew, so no low time moves by more than
  T_D/16 from one cycle to the next.

A path's delay is timed from its pin (the input gate's input) to its line
output. The bench prints:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - skew_lsb
     - largest change of one path's delay against its idle delay, in its own
       T_R, over both sweeps (row rail_sharing, at most 0.25 LSB at every
       corner)
   * - skew_zero_lsb, skew_full_lsb
     - the same at code 0 and at code 63
   * - skew_spread_lsb
     - largest minus smallest change of one path over one sweep, which leaves
       out the part that is the same at every skew

Each sweep point is also echoed with both paths' changes.

Results
-------
``taskset -c 5 signoff sim signoff/bigpico.toml skew --corner tt``,
``--corner ss_hot`` and ``--corner ff_cold``, 2026-12-23, drawn pair
extracted in both paths, other blocks from their schematics. The tt run predates the skew_spread_lsb print,
so its spread is read from the echoed points.

.. list-table::
   :header-rows: 1

   * - corner
     - T_R, both paths
     - T_D
     - skew_zero_lsb
     - skew_full_lsb
     - skew_lsb
     - skew_spread_lsb
     - largest a - b at one skew
     - run time
   * - tt
     - 5.91 ps
     - 378 ps
     - 2.61
     - 2.08
     - 2.61
     - 0.66
     - 0.44 LSB (code 0, -48 ps)
     - 21.6 min
   * - ss_hot
     - 8.52 ps
     - 545 ps
     - 2.11
     - 1.63
     - 2.11
     - 0.25
     - 0.16 LSB (code 63, -545 ps)
     - 17.7 min
   * - ff_cold
     - 4.57 ps
     - 293 ps
     - 3.07
     - 1.94
     - 3.07
     - 1.07
     - 0.70 LSB (code 63, +110 ps)
     - 23.4 min

The row is missed by about ten times at every corner run. Most of the change is common to every
skew:

- With the other path running, a path's delay is 1.5 to 2.6 LSB (9 to 15 ps)
  longer than with it idle at tt, 1.4 to 2.1 LSB (12 to 18 ps) at ss_hot and
  0.9 to 3.1 LSB (4 to 14 ps) at ff_cold, at every skew from -T_D to +T_D and at both codes. The wake bench reads a dip of 0.72% on vddv while one pair crosses the
  lines at tt. The other path's edge loads the rail for its whole flight, not
  only inside its T_D window.
- To rule out a difference between transients we timed path a in the
  reference transient at code 0 on cycle 1 (sig_b idle) and on cycle 2 (sig_b
  rising with it): 3331.0 and 3343.8 ps, so 2.17 LSB in one transient, against
  2.19 LSB at zero skew in the sweep (scratch deck, tt).
- At zero skew both paths move by the same amount (2.19 and 2.17 LSB at code
  0, 1.86 and 1.84 LSB at code 63 at tt), so the detector sees no offset from
  it there.
- The part that moves with skew is up to 0.66 LSB over one sweep at tt, 0.25
  at ss_hot and 1.07 at ff_cold, and the two paths at one skew differ by up to
  0.44, 0.16 and 0.70 LSB. It is largest at ff_cold, where T_R is smallest. That part does reach the
  detector wherever the edges are not simultaneous.
- The sweep is mirror-symmetric: path a at skew s and path b at -s agree
  within 0.02 LSB. Neighbouring points differ by up to 0.5 LSB with no smooth
  trend, and we could not separate that scatter from numerical error. The idle
  delay at code 0 moved from 3331.0 ps to 3328.7 ps when the largest time
  step went from 20 ps to 10 ps, and to 3352.7 ps at 100 ps (scratch runs of
  the reference transient, tt).

Nothing in the circuit was changed. The row stands in the pending list with
these figures.

Cost and what was not run
-------------------------
The four transients add up to about 840 ns of macro time, 44 cycles, and took
21.6 minutes of one core at tt, 17.7 at ss_hot and 23.4 at ff_cold on a
shared machine, far
over the 3 minutes per corner that we aimed at. At the CI machine's speed
(measurements note) that is about 11 minutes a corner, near 55 minutes of
processor time over the five corners, so the row is judged at tt, ss_hot and
ff_cold only, where T_D is typical, largest and smallest. A larger time step halves the time but moves the
delays by more than the row's limit (above). The bench was not run at
ss_cold or ff_hot, nor with mismatch, nor with a 10 ps time step.

Three attempts on the row are recorded in Rail sharing between the two paths: attempts.
