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
