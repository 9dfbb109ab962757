T_R supply shift: attempts
==========================

The specification's row tr_supply holds T_R's movement across 1.62 to 1.98 V
to 6% of its 1.80 V value at every corner. We read the movement as
100 x (largest - smallest T_R) / T_R at 1.80 V over five supplies (trsup
bench). The row is met by the second cut, with 5.67% at ss_hot, but the plan's
T_D budget of 5% still misses at ff_cold and the stretch row of 3% misses at
three corners. All figures are from the schematic.

Analysis
--------
T_D stays put when both lines' delays move equally with supply, so what is
left is the difference between the two cells' supply slopes from corner to
corner. On the full pair, with the LVT devices at L = 0.35 um, the LVT cell's
supply slope relative to tt grows about 1.39 times at ss_hot and falls to
about 0.70 times at ff_cold. No SVT cell tried (L from 0.15 to 3 um, stacks
of two and three, MOS-capacitor loads) went above about 1.30 times at ss_hot.
In every variant the gap between ff_cold and ss_hot came to about 0.3 of T_D
per volt, which puts the best worst-case T_D shift near 5% with these two
kinds of cell. The blenders and output buffer add their own supply slope on
top of that.

Attempts
--------
1. First cut with the LVT pull-down at L = 0.15 um, which departs from the
   specification's L 0.35 um. T_D shift 0.83 to 5.29% (ddlp bench). T_R shift
   (trsup, three supplies): tt 2.85%, ss_cold 5.50%, ss_hot 6.27%, ff_cold
   0.85%, ff_hot 4.28%. Worst 6.27% at ss_hot.
2. The same, with swapped-input twins of both first-stage blenders to hold the
   pair's load constant: ss_hot 6.37%. Removed.
3. Second cut with both LVT devices at L = 0.35 um, three-stack SVT short
   cells and the power-up MIMs, tuned on the full pair over eleven variants
   (worst T_D shifts 13.3, 6.62, 12.6 to 19.2, 16.8 to 21.3, 8.0, 5.99, 10.5 to
   26, 15.4, 6.66, 5.09 and 5.19%). Kept at T_D shift 0.64% (tt), 0.94%
   (ss_cold), 4.70% (ss_hot), 5.19% (ff_cold), 4.19% (ff_hot). T_R shift:
   tt 2.28%, ss_cold 3.72%, ss_hot 5.67%, ff_cold 1.17%, ff_hot 5.03% (CI run
   of 2026-12-22). T_D at tt rose to 437 ps, which puts T_R at 10.32 ps at
   ss_hot and 1.62 V, over the tr row's 10 ps.

Options not tried yet: a third kind of cell whose slope profile fills the gap
between ss_hot and ff_cold, equalising the edges into the two output buffers
without changing their delay, and a larger T_D (limited at ss_hot by the
10 ps ceiling on T_R).

Crossing at ss with low passives
--------------------------------
The crossings configuration holds T_R's supply shift to the same 6% at its
own corners (design note on the crossings of the specification's ranges). On
the final circuit the row is missed at ss devices with low MIM and resistance
at 125 C, with 6.25% (8.30 ps at 1.62 V, 7.80 ps at 1.98 V), while the main
configuration's worst corner is ss_hot with 5.04% (CI). T_R falls as the
supply rises at the hot corners and rises from 1.62 to 1.80 V at the cold
ones, so a trim of the pair's balance trades one side against the other.

We made three changes to the drawn pair. Each one changed the pair's
schematic and the size table of its layout script together, rebuilt the GDS
with ``make layout`` and ran trsup on the extracted pair, on 2026-12-23.
Each run was pinned to one core (6 or 7) and wrote to a folder of its own
(``--out``):

.. code-block:: text

   taskset -c 6 signoff sim signoff/crossings.toml trsup --corner ss_hot_small_passives
   taskset -c 7 signoff sim signoff/bigpico.toml trsup --corner CORNER

1. Short cell pull-up from 7.5 to 6.5 um (two fingers of 3.25 um).
2. Long cell pull-up from 45 to 55 um, short cell as built.
3. Long cell pull-up from 45 to 40 um, short cell as built.

The figures are T_R at 1.62 and 1.98 V and the shift over the five supplies,
as a share of T_R at 1.80 V. The two crossings are ss with low MIM and
resistance at 125 C, and ff with high MIM and resistance at -40 C. The first
column is the pair as built, run the same way on the same day.

.. list-table::
   :header-rows: 1

   * - corner
     - as built
     - 1. short pull-up 6.5 um
     - 2. long pull-up 55 um
     - 3. long pull-up 40 um
   * - crossing ss, low passives, 125 C
     - 8.30 / 7.80 ps, 6.25%, missed
     - 7.89 / 7.46 ps, 5.62%
     - 9.60 / 8.88 ps, 7.76%, missed
     - 7.35 / 7.02 ps, 4.61%
   * - ss_hot
     - 8.57 / 8.15 ps, 5.04%
     - 8.08 / 7.75 ps, 4.22%
     - 9.76 / 9.14 ps, 6.53%, missed
     - 7.68 / 7.41 ps, 3.52%
   * - ff_hot
     - 7.33 / 7.01 ps, 4.51%
     - 6.90 / 6.64 ps, 3.91%
     - 8.44 / 7.98 ps, 5.64%
     - 6.55 / 6.34 ps, 3.29%
   * - ff_cold
     - 4.59 / 4.58 ps, 1.34%
     - 4.21 / 4.28 ps, 2.32%
     - 5.38 / 5.24 ps, 2.76%
     - 4.03 / 4.12 ps, 2.53%
   * - ss_cold
     - 5.47 / 5.54 ps, 2.32%
     - 4.96 / 5.18 ps, 4.71%
     - not run
     - 4.83 / 5.03 ps, 4.44%
   * - tt
     - 5.98 / 5.85 ps, 2.29%
     - 5.58 / 5.54 ps, 1.44%
     - not run
     - 5.29 / 5.28 ps, 1.07%
   * - crossing ff, high passives, -40 C
     - 4.72 / 4.79 ps, 2.20%
     - 4.28 / 4.45 ps, 4.14%
     - not run
     - 4.20 / 4.36 ps, 3.97%

Attempts 1 and 3 shorten T_D (T_R at tt and 1.80 V falls from 5.96 ps to
5.61 and 5.34 ps). Both pull the hot corners down and push the cold ones up,
as the recentring sweeps found for every knob that lowers T_D (design note
on the recentred pair). The shift at ss_cold and at the cold crossing
roughly doubles, but stays under the hot crossing's in both attempts.
Attempt 3 gets more from the hot side for less on the cold side, and its
worst corner is the hot crossing with 4.61%.

The long cell's pull-up gate loads the previous cell's node, so widening it
in attempt 2 slowed the whole long line. T_R rose by 13 to 16% and the hot
corners moved the wrong way. It missed at the first two corners and was run
at four only. Its T_R at ss_hot and 1.62 V, 9.76 ps, also misses the
tr_window row (at most 9 ps).

For attempts 1 and 3 we also checked the redrawn pair alone on 2026-12-23:
DRC and LVS, and the ddlp bench (T_D of the extracted pair with its coarse
drivers as load) at the three corners of the pair's own configuration.

.. code-block:: text

   taskset -c 6,7 signoff run signoff/ddlp.toml --only drawn -j 2
   taskset -c 6 signoff sim signoff/ddlp.toml ddlp --corner CORNER

Both pass DRC and LVS (5718.5 um2 for attempt 1, 5441.9 um2 for attempt 3).
The table gives T_D at 1.80 V, its shift over 1.62 to 1.98 V (td_shift,
limit 5%) and the smallest 10-90% edge on sd and ld over T_D, which comes at
1.98 V.

.. list-table::
   :header-rows: 1

   * - corner
     - as built
     - 1. short pull-up 6.5 um
     - 3. long pull-up 40 um
   * - tt
     - 376 ps, 1.40%, 1.18
     - 353 ps, 1.47%, 1.25
     - 336 ps, 1.95%, 1.31
   * - ss_hot
     - 529 ps, 3.95%, 1.03
     - 501 ps, 2.99%, 1.09
     - 477 ps, 2.20%, 1.14
   * - ff_cold
     - 293 ps, 1.82%, 1.26
     - 272 ps, 3.17%, 1.35
     - 261 ps, 3.47%, 1.41

Both attempts meet td_shift. The edges do not change, and the shorter T_D
raises their ratio to it. Note that the pair as built reads 1.03 at ss_hot
and 1.98 V in this bench, under the 1.1 T_D that its output stage is sized
for.

Attempts 1 and 3 meet the 6% limit at every corner that was run, and so do
the tr and tr_window rows. Neither was kept, because each moves T_D and the
balance of the drawn pair, and a change of the pair must be judged by every
bench at every corner, which does not fit this build. Before one of them
could go in it would still need:

- the ddlp bench at ss_cold and ff_hot;
- every other bench of the main configuration at every corner, in
  particular dnl, macro, droop, droop_step, history, skew, offset, path and
  ddlp_powerup;
- the remaining crossings (trsup at ss, 1.98 V, -40 C with high passives, at
  ff, 1.62 V, 125 C with low passives, at sf and at fs, and dnl and macro at
  all six).
