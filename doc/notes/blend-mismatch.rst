Blender and output buffer mismatch
==================================

Design
------
Every blender keeps the first circuit's topology: sixteen tri-state legs into
one summing node, a MIM on vdd, the restore pair and one output inverter. The
sizes that differ between the stages are parameters of ``blend``, so it stays
one leaf cell. Every instance passes all of them. The table gives the sizes of
this first redesign, and the sections at the end give the later ones.

=================  ============  =============  ==================
device             first cut     IS1 (default)  IS2 and balance
=================  ============  =============  ==================
leg input nfet     0.42/0.5      0.84/1.0       0.84/1.0
leg enable nfet    0.42/0.15     1.68/0.15      1.68/0.15
summing MIM        10 x 10 um    8 x 8 um       5 x 5 um
inverter nfet      4/0.5         14/0.5         5/0.5
inverter pfet      14/0.5        24/0.5         7/0.5
=================  ============  =============  ==================

Threshold sigmas are Pelgrom estimates from the kit's Vth0 mismatch, with the
geometry factor that the nfet_01v8 model applies. The leg input goes from
16.1 mV to 5.2 mV and the enable from 55 mV to 12.9 mV. IS1's inverter is
1.4 mV (n) and 1.7 mV (p), IS2's 2.5 mV and 3.1 mV. The output buffer's first
stage is now n 2/0.25 (7.2 mV) and p 5/0.25 (5.2 mV), against 32 mV and 12 mV
for the first circuit's 0.65/1.5 um at L = 0.15 um. Its second stage doubled in
width.

IS1's inverter threshold sits below mid-supply. The node then falls further
before the output switches, which gives the late input's legs more time at
ff_cold. IS2's node no longer copies IS1's. Its inputs are T_D/8 apart, so
it falls in a few of those spacings.

Mismatch
--------
All figures are from the path bench on the schematic at tt with 30 mismatch
samples, run on 2026-12-23 with ``signoff sim signoff/bigpico.toml path --corner tt
--samples 30 -j 2``. The ddlp is the landed one in both runs. Delays are nominal, at code 0.

===============  =========  ========  =======
figure           before     after     budget
===============  =========  ========  =======
IS1, code 0      10.08 ps   4.26 ps   3.5 ps
IS1, code 63     11.78 ps   4.60 ps   3.5 ps
IS2, code 0      10.10 ps   1.32 ps   2.0 ps
IS2, code 63     11.52 ps   1.55 ps   2.0 ps
output buffer    4.25 ps    0.97 ps   1.5 ps
sd delay         13.36 ps   14.44 ps  4.0 ps
T_D              4.33 %     4.74 %    1 %
T_I (nominal)    4.24 ns    4.09 ns   2.5 ns
IS1 delay        1310 ps    1308 ps
IS2 delay        917 ps     604 ps
===============  =========  ========  =======

T_I is now the pair's 2.08 ns to sd, IS1's 1.31 ns, IS2's 0.60 ns and the
buffer's 0.10 ns. IS1's share is set by the linearity rule at today's T_D.

IS1 was still over budget with these sizes, and most of what was left came from the pair. We
split an earlier IS1 candidate's sigma (9 x 9 um MIM, inverter n 8/0.5 and
p 18/0.5, 4.4 ps over 30 samples) by keeping the kit's mismatch in one group of devices at a time, with
eight samples each. The ddlp alone gave 3.7 ps, the legs 2.4 ps and the output
inverter 1.6 ps. IS1's delay is measured from sd's midpoint, and the node
integrates the legs' current while sd is still rising, so a change of sd's
slew under the pair's mismatch moves IS1's delay. The larger legs load sd and
ld more (about 19 um2 of gate on each from the two first-stage blenders), and
sd's 10-90% rise went from 919 ps to 1424 ps at tt, which makes this worse. A
sharper sd, still slewing over at least T_D, would cut this part.

Linearity
---------
Phase errors are from the blend bench on the schematic (2026-12-23), with the
landed ddlp (T_D about 450 ps at tt, 344 ps at ff_cold).

=============  ======  ==========  ===========
corner         supply  first (k)   second (k)
=============  ======  ==========  ===========
tt             1.80 V  0.086       0.047
ff_cold        1.62 V  0.265       0.066
ff_cold        1.80 V  0.094       0.062
ff_cold        1.98 V  0.071       0.057
=============  ======  ==========  ===========

The first stage misses at ff_cold and 1.62 V. There sd rises over 1.75 ns
(10-90%, about 5 T_D) against the node's 0.84 ns, and the mid and high k
phases come up to 0.27 step late because the node crosses while the late
input is still ramping. The slow edge comes from the pair's weak output stage
driving the larger legs. The other corners and supplies were not run.

The first stage bows in two ways. At ff_cold the node is fast against T_D, so
with one or two legs on the late input it reaches the threshold before those
legs carry their full current, and the low k phases come early. At tt the
mid and high k phases come late. A larger MIM fixes the first and worsens the
second, so the 8 x 8 um MIM and the low threshold are a compromise between
the two (a 7 x 7 um MIM gave 0.048 at tt and 0.118 at ff_cold, a 9 x 9 um MIM
0.118 and 0.065).

Removing the legs' weak pull-ups was tried. It lightened sd and ld, but the
tt error rose from 0.048 to 0.093, and the summing node's restore took 3.0 ns
instead of 2.0 ns (10-90% at tt), so they stay.

The restore is slower than in the first circuit (summing node 10-90% rise
2.19 ns against 2.06 ns at tt, blend bench). The history effect over the
shortest low time was not measured again.

The ddlp is being resized for T_D of about 350 ps with sd and ld slewing over
at least T_D. The bow depends on the ratio of the node's fall to T_D and to
the input slew, so the k sweep must be repeated on the new pair at every
corner and supply.

Later: first stage back to small legs
-------------------------------------
The matched legs in the first stage broke the dnl row (0.83 LSB at tt), so
the first stage went back to the first circuit's legs, 10 x 10 um MIM and
n 4/0.5, p 14/0.5 inverter, while the second stage and the output buffer keep
the sizes above (note on the first-stage legs). The sizes are now parameters
of ``blend`` and ``blend_leg``, with the first stage's as defaults. In the CI
run of 2026-12-23 on the extracted pair the path bench read IS1 17.5 ps, IS2
5.3 ps and the output buffer 0.96 ps (offset breakdown note), and the blend
bench's first-stage error was 0.122 step at ff_cold and 1.62 V.

Later: second-stage inverter
----------------------------
The CI run of commit 03198b9 missed path_is2_sigma_full at 2.07 ps against
2.0, where the CI run of commit 0d3190b had read 1.87 ps. The symmetric
restore pairs came between the two, and no run isolated which of their
devices moved the figure. IS2 at code 0 read 1.92 ps in the same run.

The output inverter's threshold was the largest estimated part. It went from
n 5/0.5 and p 7/0.5 to n 7/0.5 and p 10/0.5 (2.1 and 2.6 mV), and the MIM went
from 5 x 5 um to 4 x 4 um, which takes back about as much capacitance as the
inverter's gate adds. Runs on the extracted pair, 2026-12-23:

=====================================  ==========  ==========
figure                                 before      after
=====================================  ==========  ==========
IS2 sigma, code 0 (30 samples, tt)     1.92 ps     1.65 ps
IS2 sigma, code 63 (30 samples, tt)    2.07 ps     1.82 ps
IS2 delay, code 0 (tt)                 583 ps      552 ps
T_I (tt)                               3.30 ns     3.27 ns
blend_phase_fine (tt, 1.62 V)          not run     0.057 step
dnl (ff_cold)                          0.56 LSB    0.50 LSB
gain (ss_cold, +150 ps)                3.60 %      3.45 %
power (tt)                             1.470 mW    1.474 mW
=====================================  ==========  ==========

The "before" figures are from the CI run of commit 88255b9's circuit, and the
"after" ones from ``signoff sim signoff/bigpico.toml BENCH --corner CORNER``
(``--samples 30`` for the path bench). The blend bench now instantiates the
delay line itself, so its fine stage drives the output buffer as in the
product. Its old figure is not comparable and was not rerun.
