Supply step during an edge's flight: measurement
================================================

The project's droop_step row holds a cycle's T_R to a 6% change when the
supply of two dcdl copies (codes 0 and 63) steps from 1.80 to 1.62 V in 1 ns
at launch, at launch + S and at launch + L. The pair cancels a supply change
only while both lines see it for their whole flight.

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
sizing of the pair can bring it under 6%.

Attempts
--------
All three attempts change ``dcdl`` alone and leave the bench, the row, the
pair and the blenders as they were. Each was run at tt on the extracted pair
with ``signoff sim signoff/bigpico.toml droop_step --corner tt`` on
2026-12-23, where the unchanged circuit read 30.4% the same day.

.. list-table::
   :header-rows: 1

   * - attempt
     - droop_step at tt
     - history at tt
     - undisturbed T_R
   * - unchanged circuit
     - 30.4%
     - 0.17 LSB (CI run, design note on history)
     - 5.85 ps
   * - 1, blenders and output buffer on a filtered rail
     - 53.1%
     - not run
     - 5.78 ps
   * - 2, whole line and its code bits on a filtered rail
     - 5.67%
     - 7.62 LSB (48.3 ps)
     - 6.25 ps
   * - 3, as 2 with a 3.5 ns filter
     - 14.6%
     - 2.85 LSB (17.5 ps)
     - 6.00 ps

History was run with ``signoff sim signoff/bigpico.toml history --corner
tt``. The circuits of the attempts are not on the branch.

1. IS1, IS2 and the output buffer run from a quiet rail inside ``dcdl``, fed
   from the line's supply through a 480 ohm high_po resistor (one square of
   5.73 um) and decoupled by 31 pF of nfet_01v8 gate (ten W 40, L 10
   devices). The time constant is about 15 ns, forty times T_D. A PMOS diode
   from the supply holds the quiet rail within a threshold of it while the
   gated rail comes up. The figure got worse, and a step at launch, which
   moves the unchanged circuit's T_R by 2%, now moved it by 31%. Timing each
   stage on a copy of the deck showed why. sd, ld and the code bits still
   swing to the line's supply, and the blenders' leg currents follow their
   gate levels more than their own rail. A filter on the blenders alone
   therefore turns a 1 ns step into a mismatch between two rails that lasts
   tens of nanoseconds.
2. The same rail feeds the pair as well, and the 24 code bits are buffered
   onto it inside ``dcdl`` (two minimum inverters each). The buffers are
   needed because a leg on ``b`` takes its enable straight from the code bit,
   while a leg on ``a`` takes it from the blender's own inverter. With the
   pair on the quiet rail but the codes direct, IS1 of the code-63 copy still
   slowed by 113 ps against 10 ps for the code-0 copy in the launch + S case.
   With both changes the row is met at tt (5.67%, worst case at launch) and
   at ss_hot (5.66%, ``signoff sim signoff/bigpico.toml droop_step --corner
   ss_hot``). The other figures at tt are listed below.

   .. list-table::
      :header-rows: 1

      * - bench at tt
        - attempt 2
        - unchanged circuit
      * - trsup, tr over 1.62 to 1.98 V
        - 6.21 to 6.34 ps
        - 5.90 to 6.05 ps
      * - trsup, tr_supply
        - 2.03%
        - 2.45%
      * - wake
        - 19.2 ns
        - 10.3 ns
      * - power at 50 MHz
        - 1.17 mW
        - 1.27 mW
      * - history
        - 7.62 LSB
        - 0.17 LSB (CI run)

   The unchanged circuit's trsup, wake and power were run the same day with
   the same commands (``signoff sim signoff/bigpico.toml BENCH --corner tt``).
   Power fell because the lines run from the sagging quiet rail.

   A rising edge draws about 3.4 pC from the quiet rail, which sags from 1.80
   to 1.69 V at tt, and the falling edge draws charge too. The rail recovers
   with the filter's 15 ns, so the next edge's delay depends on how long the
   input was low, which is what the history row judges. The wake figure rose
   from 10.3 to 19.2 ns, because the first pair runs through lines whose rail
   is still about a threshold below the supply. The slow corners, where the
   gated rail comes up later, were not run.
3. The resistor is replaced by a pfet_01v8 (W 30, L 0.15) held on by vss,
   about 110 ohm, which sets the time constant to 3.5 ns and needs no wake
   path. droop_step reads 14.6% at tt and history 2.85 LSB. A shorter filter
   forgets the previous edge sooner but smooths the step less.

A side check on a copy of the deck split the blenders' summing MIM between
vdd and vss (half each, then all on vss), so that the node follows the
supply as much as the output inverter's threshold does. It read 29.6% and
28.9%, so the node's coupling to the rail is not the cause. The legs'
current, which follows the height of sd, ld and the code bits, is left.

What the attempts show
----------------------
- The part of the line that sets the change is IS1, through the height of
  sd, ld and the code bits as much as through its own rail. A filter must
  take the whole line and its codes, or it makes the row worse.
- A passive filter inside the line trades this row against the history row.
  The step is smoothed only when the filter is slow against T_D, and then it
  still remembers the previous edge's charge when the next edge arrives 8 to
  11 ns later. The history change scales with the series resistance, so
  meeting both rows needs tens of ohms and some hundreds of picofarads for
  each line.
- A follower from an unloaded filtered reference would forget the edges'
  charge within a nanosecond, but it can only filter a fall of the supply if
  it keeps the 180 mV step plus its saturation voltage as headroom. The lines
  would then run about 0.3 V under the specification's supply range, where
  T_R and its supply shift are not verified.

The circuit on the branch is the unchanged one. The row stays open at 25 to
36% over the corners, and it now has three recorded attempts.

With the coarse drivers and the balance blenders (note on the coarse
drivers), the built circuit reads 31.0% at tt (``signoff sim
signoff/bigpico.toml droop_step --corner tt``, 2026-12-23).
