Long line sigma: attempts
=========================

The project's path_ld_sigma row holds the delay sigma from the input gate's
output to ld to 4 ps (path bench, 30 mismatch samples at tt). The attempts on
T_D's sigma changed the same devices, so their record on T_D sigma holds the
sizes. The ld figure was printed in these runs (path bench, ``signoff sim
signoff/bigpico.toml path --corner tt --samples 30``, 2026-12-23, or the CI
run named in the row):

.. list-table::
   :header-rows: 1

   * - pair
     - ld sigma
     - T_D sigma
   * - first circuit (schematic)
     - 16.2 ps
     - 4.33%
   * - recentred pair with the own input gate, long-cell pull-down 2.15 um (extracted pair, first-circuit blenders)
     - 3.80 ps
     - 1.09%
   * - output stage of the pair's buffers widened to 10/25 um for a sharper edge at low supply, CI run of commit 95efb63 (extracted pair, blenders of that commit)
     - 4.96 ps
     - 1.45%
   * - the same pair behind the coarse drivers, with the second stage of commit 65e3c23 (extracted pair)
     - 4.97 ps
     - 1.44%
   * - the same, with the buffers' output stage back at 7.6/19.2 um (extracted pair)
     - 3.80 ps
     - 1.07%

Between the second and third rows both the pair's output stage and the
blenders on sd and ld changed, and 30 samples give a sigma to about 13%, so
the split between the two is not known. The long line's six LVT cells set
their delay with a 2.15/0.35 um pull-down, and the specification fixes their
length, so more area means a wider and stronger cell and, to keep T_D, a
larger load and a new centring. Scaling the whole long line by two was
tried for T_D's sigma and widened the spread of T_D's supply shift between
the hot and the cold corners (record on T_D sigma). The second row met the
limit. Its buffers' output stage was then widened to 10/25 um because the
first-stage blenders, which then integrated straight from sd and ld, bent
their phases at 1.62 V when the edges rose slower than about 3 T_D (note on
recentring the pair). The coarse drivers now stand between the pair and the
first stage, so that reason may no longer hold. Going back to the narrower
output stage changes the drawn pair, T_D and its supply balance.

Narrower output stage
---------------------
We put the output stage of both buffers back at 7.6/19.2 um (L = 1 um), in
the schematic and in the layout's size table, and kept the 5 x 5 um MIM on
the buffers' middle node. The pair was redrawn with ``make layout`` and
extracted, and the path bench was run on 2026-12-23 with ``taskset -c 6,7
signoff sim signoff/bigpico.toml path --corner tt --samples 30 -j 2``:

.. list-table::
   :header-rows: 1

   * - figure (30 samples, tt)
     - output stage 10/25 um (final circuit)
     - output stage 7.6/19.2 um
   * - gate output to ld sigma (limit 4 ps)
     - 4.97 ps
     - 3.80 ps
   * - gate output to sd sigma (limit 4 ps)
     - not recorded
     - 3.27 ps
   * - T_D sigma, share of T_D (limit 1%)
     - 1.44%
     - 1.07% (4.02 ps of 376.7 ps)
   * - first-stage blender sigma, code 0 and code 63 (limit 3.5 ps)
     - 3.19 and 4.23 ps
     - 3.71 and 3.69 ps
   * - intrinsic delay
     - 3.27 ns
     - 3.31 ns

The final circuit's figures are those recorded for its open rows. T_D sigma
still misses 1%. The first stage's sigma at code 0 rose from 3.19 to 3.71 ps
and now misses 3.5 ps, while at code 63 it fell from 4.23 to 3.69 ps. With
30 samples none of these sigmas is known to better than about 13%, so a run
with more samples is needed before the first stage's change is read as real.

T_R against supply on the same extracted pair (``taskset -c 6 signoff sim
signoff/bigpico.toml trsup --corner CORNER``, one core a run, 2026-12-23):

.. list-table::
   :header-rows: 1

   * - corner
     - T_R at 1.62 / 1.98 V
     - shift (limit 6%)
   * - tt
     - 6.00 / 5.86 ps
     - 2.37%
   * - ss_hot
     - 8.58 / 8.16 ps
     - 5.05%
   * - ff_cold
     - 4.61 / 4.59 ps
     - 1.36%
   * - ss_cold
     - 5.50 / 5.55 ps
     - 2.20%
   * - ff_hot
     - 7.34 / 7.01 ps
     - 4.55%

T_R and its shift stay within 0.03 ps and 0.12% of the pair as built, run
the same way on the same day (tt 2.29%, ss_hot 5.04%, ff_cold 1.34%,
ss_cold 2.32%, ff_hot 4.51%).

The redrawn pair passes DRC and LVS (5631 um2, against 5718.5 um2 as
built) in ``taskset -c 6,7 signoff run signoff/ddlp.toml --only drawn -j 2``.
The ddlp bench (``taskset -c 6 signoff sim signoff/ddlp.toml ddlp --corner
CORNER``, 2026-12-23) gives T_D at 1.80 V, td_shift (limit 5%) and the 10-90%
edge on sd and ld over T_D, smallest at 1.98 V and largest at 1.62 V:

.. list-table::
   :header-rows: 1

   * - corner
     - as built
     - output stage 7.6/19.2 um
   * - tt
     - 376 ps, 1.40%, 1.18 to 1.90
     - 377 ps, 1.43%, 1.40 to 2.28
   * - ss_hot
     - 529 ps, 3.95%, 1.03 to 1.44
     - 530 ps, 3.97%, 1.21 to 1.71
   * - ff_cold
     - 293 ps, 1.82%, 1.26 to 2.28
     - 294 ps, 1.71%, 1.51 to 2.75

T_D and td_shift barely move. The edges are about 20% slower and stay under
3 T_D, the point where the first-stage blenders bent their phases before the
coarse drivers went in (note on recentring the pair).

The narrower stage meets path_ld_sigma in the row's own run (30 samples at
tt) and the 6% supply limit at all five corners, but it was not kept.
A change of the drawn pair needs every bench at every corner, which does not
fit this build. Before it could go in it would still need:

- the ddlp bench at ss_cold and ff_hot, and trsup at the crossings;
- ddlp_powerup, dnl, macro, droop, droop_step, history and skew at every
  corner, because the first-stage blenders now see slower edges at 1.62 V;
- a path run with more samples for the first stage's sigma.

The row stays open with 4.97 ps.
