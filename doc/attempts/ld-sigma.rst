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
output stage would change the drawn pair, T_D and its supply balance, and
needs a run at every corner. It was not tried in this build, and the row
stays open with 4.97 ps.
