Delay line pair recentred and matched
=====================================

The second cut of the pair had T_D of 437 ps at tt, which put T_R at
10.32 ps at ss_hot and 1.62 V, and a T_D sigma of 19.1 ps (4.3%) under
mismatch. Both came from the same place: slow, minimum-size stages around
the lines.

Failures
--------
- The input driver was a minimum inverter into a 4 x 4 um MIM, then a 2/4 um
  inverter into both first cells (about 0.2 pF). It took 444 ps, with
  7.8 ps of sigma.
- Each output buffer began with a minimum inverter on the line's slow node and
  ended in a weak 1.35/3.4 um stage at L = 0.35 um whose 10-90% edge was 2.2
  to 6 times T_D. Half of each line's delay and most of its mismatch sat in
  these buffers (short line to sd 10.6 ps sigma, long line to ld 14.0 ps).
- The input gates were kit and2_2 cells with 4.5 ps of sigma each.

Fixes
-----
- Driver of 1.68/3.36 um then 9/18 um, with a 3 x 3 um MIM on its inner node
  for power-up. It now takes 171 ps with 2.2 ps of sigma. A sharper edge into
  the first cells also narrowed the spread of the supply balance between the
  hot and the cold corners by about 1%.
- Buffer input stage of 6/12 um at L = 0.3 um, and an output stage of
  10/25 um at L = 1 um, 21 times the second cut's gate area. Its strength is
  set by the slew rule (10-90% edge at least T_D at ss_hot and 1.98 V, sized
  for 1.1 T_D, and 1.03 T_D with the coarse drivers as load in the ddlp
  bench of 2026-12-23)
  and by the first-stage blenders at 1.62 V, whose phases bend late when sd
  and ld rise slower than about 3 T_D. The mid-node MIM went from 4 x 4 to 5 x 5 um, because the larger
  output gate would otherwise let sd rise to 0.47 V at ff_hot during a 1 ns
  power-up (ddlp_powerup bench, limit 0.4 V).
- Own input gate ``ingate`` (NAND and inverter of 3 to 6 um devices), 0.48 ps
  of sigma.
- T_D was then set with the long cell's pull-down alone (2.15 um), and the
  supply balance with the short cell's pull-up (7.5 um). In the sweeps every
  other knob that lowered T_D moved the balance the same way, about 17 ps of
  T_D per 1% of shift, so T_D could only be centred where the balance falls
  between ss_hot and ff_cold.

Results
-------
Path bench, 30 mismatch samples at tt, schematic of the pair, first-circuit
blenders (``signoff sim signoff/bigpico.toml path --corner tt --samples 30``,
2026-12-23):

.. list-table::
   :header-rows: 1

   * - delay sigma (ps)
     - second cut
     - driver and buffer input
     - own input gate, output stage 7.6/19.2 um at L = 1 um
   * - input gate
     - 4.50
     - 4.62
     - 0.48
   * - ddlp driver
     - 7.78
     - 2.17
     - 2.17
   * - gate output to sd
     - 13.4
     - 5.85
     - 3.40
   * - gate output to ld
     - 16.2
     - 8.38
     - 4.44
   * - T_D (share of T_D)
     - 19.1 (4.3%)
     - 9.9 (2.7%)
     - 4.8 (1.3%)

Sample draws differ from netlist to netlist, so these compare sigmas, not one
sample's devices. With 30 samples a sigma is known to about 13%.

T_D of the drawn pair, extracted, ddlp bench with the two first-stage blenders
as its load (``signoff run signoff/ddlp.toml``, 2026-12-23, final sizes):

.. list-table::
   :header-rows: 1

   * - corner
     - T_D at 1.62 / 1.80 / 1.98 V (ps)
     - shift
   * - tt
     - 360 / 366 / 364
     - 1.57%
   * - ss_hot
     - 527 / 521 / 511
     - 3.16%
   * - ff_cold
     - 272 / 282 / 283
     - 3.80%

The extracted pair is about 12% slower than the schematic (wiring and the
MIM rows' bottom-plate buses), so the schematic was set about 12% fast.
