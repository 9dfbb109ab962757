Delay history: attempts
=======================

The project's history row holds one path's delay change between 8 and 11 ns
of input low time to a quarter of T_R. The first circuit read 0.76 LSB at
ss_cold, 0.56 LSB at ss_hot and 0.17 LSB at tt. The cause at ss_cold is the
first stage's summing node, which the restore pair has not brought to the
rail by the next edge (design note on history). Every figure below is from
the extracted pair on 2026-12-23.

Attempts
--------
1. First-stage restore pair 4 um (0.4 um per um of MIM side, the second
   stage unchanged at 2 um), ``signoff sim signoff/bigpico.toml history
   --corner CORNER``: 0.171 LSB at tt, 0.206 LSB at ss_cold, 0.295 LSB at
   ss_hot. With it the blend bench at tt gave 0.083 step (blend_phase) and
   0.023 step (blend_phase_fine), trsup at tt 5.88 ps and a 2.77% shift, and
   the wake bench at tt 10.29 ns with no early errors. The macro bench's gain
   error at tt rose from 3.6% to 5.6%, so the change was not kept.
2. First-stage restore pair 6 um, scratch bench at ss_hot: +2.50 ps at
   code 0 between 8 and 11 ns, against +2.47 ps with 4 um.
3. Disabled legs' nint held at vss and pint at vdd by minimum devices gated
   by the enables, with the 4 um restore, scratch bench at ss_hot: +2.63 ps
   at code 0, and 35 ps more delay.
4. Enabled legs' nint held at vdd by a PMOS gated by the leg's input,
   scratch bench at ss_cold: +1.53 ps at code 0 against +4.18 ps, and
   120 ps more delay on every rising edge.
5. Coarse drivers in front of the first stage and no leg pull-ups (note on
   the coarse drivers), with 4 um restore pairs in both stages, the built
   circuit (``signoff sim`` of the history deck at each corner, 2026-12-23):
   0.247 LSB at tt and 0.418 LSB at ss_hot. With 2 um pairs in the second
   stage the same design read 0.273 LSB at tt, 0.365 LSB at ss_cold and
   0.448 LSB at ss_hot.

Not tried yet
-------------
The node comparison in the attempt record on the input edge at release
found that a falling input pushes the inner nodes of the short cells'
three-NMOS stacks about 0.3 V below vss, and that they recover over hundreds
of nanoseconds. The same nodes may carry part of the low-time dependence
that this row measures. Holding them at vss while the cell's input is low
(attempt 1 of that record, on the pair's schematic) was not run on the
history bench, and it changes the drawn pair.
