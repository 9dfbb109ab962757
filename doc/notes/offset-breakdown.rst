Offset breakdown by block
=========================

The zero-skew offset is the difference of the two paths' delays at codes 0
and 0, plus the detector's own offset. The path bench prints each block's
delay in one path at codes 0 and 63, and we run it with the offset row's 30
mismatch samples at tt. Each sample is its own netlist's draw, so the table
compares sigmas, not one sample's devices. With 30 samples a sigma is known
to about 13%. The first review asked for this breakdown (DR4), and it was
not run until this table.

At code 0 the path is the input gate, the pair's driver and short line to sd,
the first-stage blender (IS1) following sd alone, the second stage (IS2)
following IS1's even output alone, and the output buffer. The long line only
enters at code 63.

Delay sigma in ps, path bench, 30 samples, tt (``signoff sim
signoff/bigpico.toml path --corner tt --samples 30``, 2026-12-23):

.. list-table::
   :header-rows: 1

   * - block
     - budget
     - first circuit (schematic)
     - pair recentred, own input gate (extracted pair)
     - matched legs in both stages (schematic pair of the first circuit)
     - CI run of commit 95efb63 (extracted pair)
     - coarse drivers, as built (extracted pair)
   * - input gate
     - 1.0
     - 4.50
     - 0.48
     - not run
     - 0.49
     - 0.49
   * - gate output to sd (driver, short line, buffer)
     - 4.0
     - 13.4
     - 3.22
     - 14.4
     - 2.81
     - 2.82
   * - gate output to ld
     - 4.0
     - 16.2
     - 3.80
     - not run
     - 4.96
     - 4.97
   * - T_D, share of T_D
     - 1%
     - 4.33%
     - 1.09%
     - 4.74%
     - 1.45%
     - 1.44%
   * - IS1, code 0 / 63
     - 3.5
     - 10.1 / 11.8
     - 9.6 / 11.4
     - 4.3 / 4.6
     - 17.5 / 11.0
     - 2.59 / 4.30
   * - IS2, code 0 / 63
     - 2.0
     - 10.1 / 11.5
     - 11.3 / 12.3
     - 1.3 / 1.6
     - 5.3 / 5.6
     - 1.83 / 1.85
   * - output buffer
     - 1.5
     - 4.25
     - 3.35
     - 0.97
     - 0.96
     - 0.76

What each step changed:

- The first circuit's breakdown points at the blenders first and the pair's
  driver and output buffers second. The pair's changes are in the note on the
  pair's recentring.
- Matched legs (0.84/1 um input, 1.68/0.15 um enable) in both stages, an 8 x 8
  um IS1 node and larger output inverters took IS1 to 4.3 ps and IS2 to
  1.3 ps. In the first stage they broke the DNL row, which is why the column
  of the CI run differs (note on the first-stage legs), so IS1 went back to the
  first circuit's small legs.
- With IS1 back at the first circuit's sizes, IS1's sigma came out 17.5 ps at
  code 0 against 10.1 ps in the first circuit. In that run IS2 had the small
  legs too, whatever its instances asked for (note on the blender leg sizes). Its input now rises faster,
  and IS2's input edge (IS1's output) is slower than with the large output
  inverter, which doubles IS2's sigma against the matched-legs column.

- The coarse drivers give the first stage sharp copies of sd and ld, and
  balance blenders hold the count of enabled legs on each driver, so IS1's
  legs could grow (note on the coarse drivers). IS1 at code 63 is worse than
  at code 0, since the legs lost their pull-ups and the node floats between
  the early input's edge and the late one's when no leg is enabled on the
  early input. The last column is from ``signoff sim signoff/bigpico.toml
  path --corner tt``, 2026-12-23, which runs the 30 samples of the rows.

The offset row itself is in the README. In the clean-clone CI run of commit
110db9d, the first with the macro's kit cells extracted from the kit's
layout, it read 30.6 ps (mean -0.31 ps, sigma 10.1 ps, samples from -23.7 to
+26.1 ps), against 22.6 ps in the CI run of commit c9c650a. Every change to
the netlist draws new samples. The deck of that run's sample 19 (seed 19)
read -5.57 ps with the kit cells' plain netlists and four flush cells, +3.22
ps with extracted cells and four, +14.36 ps with plain cells and three, and
+26.07 ps with extracted cells and three, the circuit as built (scratch
ngspice runs of the same deck, drawn pair extracted, other blocks from their
schematics). We have not separated the kit cells' own share of the change
from the new draw. The path sigmas of the same run moved by at most 0.03 ps.
