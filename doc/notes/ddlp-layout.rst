Drawn delay line pair
=====================

The pair ``ddlp`` is drawn by ``layout/ddlp.py`` with klayout.db, from its own
MOS, MIM, contact and via shapes. Layer numbers are read from the kit's
KLayout layer properties at run time. Every device size, both MIM sizes and
both cell counts sit in one table at the top of the script, copied from the
schematic. Fingers follow from the width (at most 5.5 um each), and the rows,
MIM rows and buses follow from the counts, so a resized schematic only needs
the table edited. ``make layout`` writes ``build/gds/ddlp.gds``, and
``make layout-plot`` writes the picture below from it.

.. image:: ../ddlp_layout.png

Floorplan
---------
Every inverter is one column on a shared row template: NMOS at the bottom over
a p-tap strip and the vss rail, PMOS at the top under an n-tap strip and the
vdd rail, and both gate bars in between. Because the template is sized for the
tallest device in the table, every column in the design has the same rail
positions and the same height , so the two output
buffers can be one cell used in both lines.

- The short line (2 cells, 6.58 um pitch) is the bottom row, the input driver
  the middle row, and the long line (6 cells, 8.70 um pitch) the top row.
- The short line's MIMs form a row under it, and the long line's a row over
  it. Their vdd and vss plate buses run on met2 along the outer side of each
  MIM row, away from the cells.
- Two met2 verticals at the left edge carry vss and vdd to every row rail and
  every plate bus. The vdd vertical stops at the inner buses so that the outer
  vss buses can pass.
- The driver's MIM (inb to vdd) and the buffers' MIMs (mid to vdd, y to vss)
  sit over their own columns, hanging from the rail they tie to.

.. list-table:: Pins, all in the top cell
   :header-rows: 1

   * - pin
     - layer
     - edge
   * - ``in``
     - met1
     - left, under the supply verticals
   * - ``sd``, ``ld``
     - met2
     - right
   * - ``vdd``, ``vss``
     - met2
     - left supply verticals

Matching
--------
- The driver's output rises on one met2 vertical and splits at the middle of
  the driver row. Each branch to the first cell of its line is 15.4 um up or
  down plus 1.5 um across, at 0.32 um width.
- All cells of a line are one column cell placed at one orientation. Each MIM
  is centred over or under its own cell, and a dummy MIM at each end of each
  row keeps the neighbours of every active MIM alike. The dummies have both
  plates on vss, so LVS drops them.
- Both output buffers are the same cell at the same orientation and the same
  x, and each drives a 1.0 um met2 stub to its pin on the right edge. The
  short line is shorter than the long one, so its last node reaches its buffer
  through 39 um of met2 that the long line lacks. That wire is part of node
  ``s2``.
- Every column carries its own p-tap and n-tap strips across its full width,
  so no device is more than one column height from a tap.

Checks
------
All figures below come from ``signoff run signoff/ddlp.toml`` on the drawing
of the final sizes (2026-12-23, SIGNOFF PASS). The spec figures come from the
ddlp bench (the pair loaded by the even and odd first-stage blenders) at tt,
ss_hot and ff_cold.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, kit KLayout deck and Magic full rules
     - clean
   * - LVS, Magic and netgen
     - match
   * - extraction (capacitance)
     - 312.8 fF of wiring capacitance, area 5719 um2
   * - planted fault (long-line MIMs drawn 3 um instead of 5 um)
     - caught: the T_D shift row fails with it

The script was also run in a scratch copy with two resized tables and a
schematic edited to match: a folded short-cell stack (8 um in two fingers)
with 3 short and 7 long cells and 6 um MIMs, and a 0.6 um long-cell pull-down
with 5 long cells and 5.5 um MIMs. Both were DRC clean and matched in LVS.
Every later resize of the pair went through the table alone.

.. list-table:: T_D shift across 1.62 to 1.98 V (limit 5%), extracted
   :header-rows: 1

   * - corner
     - T_D at 1.62 / 1.80 / 1.98 V
     - shift
   * - tt
     - 360 / 366 / 364 ps
     - 1.57%
   * - ss_hot
     - 527 / 521 / 511 ps
     - 3.16%
   * - ff_cold
     - 272 / 282 / 283 ps
     - 3.80%

The extracted pair is about 12% slower than its schematic, mostly from the
MIM rows' buses and the met2 tracks, so the schematic was sized about 12%
fast. ``signoff/bigpico.toml`` gives ``ddlp`` this layout with
``parasitics = "c"``, so every bench there simulates the extracted pair in
both paths.

Not done
--------
- The layout is not compact. The short row and the driver row are mostly
  empty, and the template height is set by the short cell's 5.25 um stack.
- No wire resistance was extracted (parasitics "c"), and no antenna or density
  rules were run.
- Mismatch between the lines' drawn MIMs, and gradients across the rows, were
  not simulated.
