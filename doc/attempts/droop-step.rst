Supply step during an edge's flight: measurement
================================================

The plan asks that a cycle's T_R move by at most 6% when the supply of two
dcdl copies (codes 0 and 63) steps from 1.80 to 1.62 V in 1 ns at launch, at
launch + S and at launch + L (project row droop_step). The pair cancels a
supply change only while both lines see it for their whole flight.

Measured
--------
droop_step bench at tt, extracted pair, first-circuit blenders
(``signoff sim signoff/bigpico.toml droop_step --corner tt``, 2026-12-23):

.. list-table::
   :header-rows: 1

   * - step starts at
     - that cycle's T_R
     - change
   * - no step
     - 5.86 ps
     -
   * - launch
     - 5.99 ps
     - 2.1%
   * - launch + S
     - 7.67 ps
     - 30.8%
   * - launch + L
     - 7.46 ps
     - 27.2%

Analysis
--------
The change is not in the pair. After ld the edge still passes IS1, IS2 and
the output buffer, about 2.2 ns of delay whose supply slope is about 2.5 ns
per volt at tt. The code-63 edge passes them T_D (about 370 ps) after the
code-0 edge, and during that time a 180 mV/ns ramp moves the supply by about
65 mV. The two edges then see about 100 ps of different delay, which is
27% of 63 T_R. A step that starts at launch has settled before either edge
leaves the pair, so the blenders see one supply and only the pair's own
residual (2%) is left.

RV2-3 estimated about 6% from the pair alone. The bench as the plan defines
it times the whole line, so the figure is dominated by the blenders, and no
sizing of the pair can bring it under 6%. What would: a much shorter and less
supply-sensitive path after the pair (T_I at its 2.5 ns budget, with the
blenders' slow nodes on a regulated or filtered rail), or the step judged
between sd and ld only.

No design change was tried against this row yet, so it has no recorded
attempts. It stays open with the figure of the CI run.
