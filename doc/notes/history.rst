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

Cause
-----
We saved every node of two lines (codes 0 and 63) over one pulse followed
by 60 ns of low time, on the extracted pair, at tt and ss_cold (scratch
bench, ngspice on the netlist of ``signoff sim signoff/bigpico.toml history``,
2026-12-23). At ss_cold the first stage's summing nodes reach the rail last.
ld falls about 2.6 ns after the input, and the restore pair then takes about
6 ns to bring the 10 x 10 um node up, with a tail of about 1 ns. After 8 ns
of low time the node is still about 2 mV short when sd rises again, and the
next edge comes out early. At tt the node has settled long before.

A second scratch bench timed the edge after 8 and 11 ns of low time with one
part changed at a time (extracted pair, ss_cold, change of the code 0 and
code 63 delays from 8 to 11 ns):

.. list-table::
   :header-rows: 1

   * - change
     - code 0
     - code 63
     - delay at code 0
   * - none
     - +4.18 ps
     - +3.50 ps
     - 4987 ps
   * - first-stage restore pair 4 um instead of 2 um
     - +1.17 ps
     - +0.54 ps
     - +32 ps
   * - second-stage restore pair 4 um
     - +4.13 ps
     - +3.35 ps
     - +26 ps
   * - both restore pairs 4 um
     - +1.17 ps
     - +0.52 ps
     - +59 ps
   * - enabled legs' nint held at vdd while the input is low
     - +1.53 ps
     - +1.05 ps
     - +120 ps
   * - short line's first stack nodes clamped to vss while its input is low
       (ideal switch)
     - +3.35 ps
     - +3.37 ps
     - +4 ps

Only the first stage's restore matters for the history at ss_cold. Holding
nint at vdd helps only because it adds a pull-up through every enabled leg,
and it slows the rising edge by 120 ps, so it was not kept.

The first edge after the operating point is a different effect. The short
line's first cell has three NMOS in series, and when its input falls the two
inner nodes are pushed about 0.4 V below ground and recover through leakage
over hundreds of nanoseconds. At the operating point they sit near ground,
so the first edge is slower. Clamping them in the scratch bench cut the first
edge's lateness at code 0 from 19.8 ps to 6.3 ps at ss_cold. These nodes are
in the drawn pair and were not changed.

Fix tried
---------
The restore pair's width was made to follow the summing node's MIM (0.4 um
per um of MIM side), so the first stage got 4 um and the second stage kept
2 um. Results with ``signoff sim signoff/bigpico.toml history --corner
CORNER`` (extracted pair, 2026-12-23):

.. list-table::
   :header-rows: 1

   * - corner
     - 2 um
     - 4 um
   * - tt
     - 0.173 LSB
     - 0.171 LSB
   * - ss_cold
     - 0.757 LSB
     - 0.206 LSB
   * - ss_hot
     - 0.56 LSB
     - 0.295 LSB

It met the row at ss_cold, but the macro bench's gain error at tt read 5.6%
at both +150 and -150 ps, against 3.6% for the first circuit (attempt record
on the gain), so the change was not kept. The paths' own step over the
search came out lower (5.73 against 5.83 ps). We expect the wider pair,
which fights the early legs until the early input is near the rail, to be
the reason, but no run has shown it. The row stays open, and the attempts are
listed in the attempt record on history.

A 6 um first-stage restore gave the same change at ss_hot as 4 um (+2.50
against +2.47 ps at code 0 in the scratch bench), so the rest at ss_hot
comes from another node. Holding the disabled legs' inner nodes at the rails
(nint to vss, pint to vdd, minimum devices gated by the enables) left it at
+2.63 ps and added 35 ps of delay.
