Gain error of the reading: attempts
===================================

The project's gain row holds the leading path's own step over the search to
within 2% of the calibration copy's step, at +150 and -150 ps. The first
circuit read 3.6% at tt (design note on the error budget).

Attempts
--------
1. Disabled legs' inner nodes held at the rails, a minimum NMOS from nint to
   vss gated by the leg's inverted enable and a minimum PMOS from pint to vdd
   gated by its enable. On a steady supply at tt the first edge after a code
   step (55 to 56, 62 to 63) already equals the settled edge to within
   0.01 ps, and it still does with the hold devices, so there was nothing for
   them to remove. They added 35 ps of delay at ss_hot and were not kept
   (scratch bench of the design note on the error budget, 2026-12-23).
2. First-stage restore pair widened from 2 to 4 um for the history row.
   Macro bench at tt (``signoff sim signoff/bigpico.toml macro --corner
   tt``, extracted pair, 2026-12-23): at -150 ps the codes read 26 and 0,
   with a calibration step of 6.067 ps, an own step of 5.727 ps and a gain
   error of 5.6%. At +150 ps the same figures came out with the codes
   swapped. It was not kept.
3. Coarse drivers in front of the first stage, balance blenders, no leg
   pull-ups (note on the coarse drivers). Macro bench at tt (``signoff sim
   signoff/bigpico.toml macro --corner tt``, 2026-12-23, 2 um restore pairs in
   the second stage): codes 26 and 0 at +150 and -150 ps, calibration step
   5.955 ps, own step 5.853 ps, gain error 1.70%. With 4 um restore pairs in
   both stages, the CI run of a fresh clone on commit 0d3190b read 2.08% at
   tt, 4.64% at ss_cold and 0.29 to 0.63% at ss_hot, ff_cold and ff_hot. The
   row stays open at ss_cold. The symmetric restore pairs of the final circuit
   were not run through the macro bench before its CI run.

The three attempts leave the row open. The cause at ss_cold was not isolated.
