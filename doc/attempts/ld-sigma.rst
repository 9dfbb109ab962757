Long line sigma: attempts
=========================

The project's path_ld_sigma row holds the delay sigma from the input gate's
output to ld to 4 ps (path bench, 30 mismatch samples at tt). The attempts on
T_D's sigma changed the same devices, so their record on T_D sigma holds the
sizes. The ld figure was printed in these runs (path bench, ``signoff sim
signoff/bigpico.toml path --corner tt --samples 30``, 2026-12-23):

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
   * - the same pair behind the coarse drivers (extracted pair)
     - see the README
     - see the README

Between the second and third rows both the pair's output stage and the
blenders on sd and ld changed, and 30 samples give a sigma to about 13%, so
the split between the two is not known. The long line's six LVT cells set
their delay with a 2.15/0.35 um pull-down, and the specification fixes their
length, so more area means a wider and stronger cell and, to keep T_D, a
larger load and a new centring. That was not attempted in this build, and
the row stays open.
