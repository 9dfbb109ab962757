T_D sigma under mismatch: attempts
==================================

The plan holds T_D's sigma under mismatch to 1% of T_D (the project's row
path_td_sigma), because each path's step is its own T_D/64, so T_D's
mismatch becomes a gain error between the two paths and against the
calibration copy. Every figure is from the path bench with 30 mismatch
samples at tt (``signoff sim signoff/bigpico.toml path --corner tt --samples
30``, 2026-12-23).

Analysis
--------
T_D is the difference of two lines that share the input driver, so the
driver cancels and what is left is each line with its output buffer. The
long line's six LVT cells set their delay with a 2.15/0.35 um pull-down
(0.75 um2). The specification fixes their length at 0.35 um, so more area
means more width, a stronger cell and, to keep T_D, a larger load. Scaling
the whole long line by two (twice the widths and the MIM area) was tried in
the pair sweeps: it widened the spread of T_D's supply shift between the hot
and the cold corners from about 9% to 15%, through the driver's heavier
load, so it was not kept.

Attempts
--------
1. Second cut of the pair (minimum driver and buffer input stages, weak
   1.35/3.4 um output stage): 19.1 ps, 4.33% (schematic).
2. Driver of 1.68/3.36 then 6/12 um, buffer input stage of 3/6 um at
   L = 0.3 um: 9.9 ps, 2.65% (schematic).
3. Driver second stage 9/18 um, buffer input stage 6/12 um, buffer output
   stage 5.4/13.6 um at L = 1.4 um: 6.6 ps, 1.81% (schematic).
4. Buffer output stage 7.6/19.2 um at L = 1 um, which halves the edge's time
   at the same area: 4.8 ps, 1.32% (schematic).
5. Long-cell pull-down 2.15 um, the pair drawn and extracted: 4.0 ps, 1.09%
   (extracted pair, first-circuit blenders).

The best figure is attempt 5, 1.09% against 1%. The figure in the final CI
run with the new blenders is in the README.
