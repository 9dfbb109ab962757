First-stage sigma at code 63: attempts
======================================

The project's path_is1_sigma and path_is1_sigma_full rows hold the first
stage's delay sigma to 3.5 ps at codes 0 and 63 (path bench, 30 mismatch
samples at tt, extracted pair). At code 63 the even blender follows ld alone.
Every figure is from ``signoff sim signoff/bigpico.toml path --corner tt``
(or its scratch copy with the variant's dcdl), 2026-12-23.

Attempts
--------
1. Matched legs (0.84/1 um, 1.68 um enables) on the pair's own outputs:
   4.3 ps at code 0 and 4.6 ps at code 63, but the count of enabled legs moved
   the coarse steps and the dnl row missed (0.83 LSB). Not kept (note on the
   first-stage legs).
2. Coarse drivers and balance blenders, 0.84/1 um legs with pull-ups, 8 x 8 um
   node: 2.28 ps at code 0 and 2.33 ps at code 63 (scratch variant), both met.
   The power row missed (1.745 mW against 1.6), so the legs were made smaller
   and lost their pull-ups (note on the coarse drivers).
3. As built, 0.6/0.7 um legs with 1.2 um enables, no pull-ups, 4 um restore
   pairs: 2.59 ps at code 0 and 4.30 ps at code 63.

Analysis
--------
At code 63 no leg is enabled on the early input, so once sdb rises and turns
the restore pair off, the node floats for T_D until ldb arrives. With the
pull-ups the enabled late legs held it at vdd. Restoring a hold on the late
legs costs the power that attempt 2 showed, and a keeper on the node would
fight the early legs at every code. Neither was tried in this build, and the
code-63 row stays open with 4.30 ps.

Met with the flush at release
-----------------------------
With the flush at release in the input gates (attempt record on the input
edge at release), the path bench read 3.41 ps at code 63 and 3.02 ps at
code 0 (``signoff sim signoff/bigpico.toml path --corner tt --samples 30``,
2026-12-24, and the same figures in the clean-clone CI run of commit
c9c650a). The blenders did not change, and the gate's falling edge now
passes a series PMOS, which changes the state the lines are in when each
sample's edges arrive. With 30 samples a sigma is known to about 13%, so the
row is met with 0.09 ps of margin, not by design, and the pending row is
removed.
