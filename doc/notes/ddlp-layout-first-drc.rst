First DRC run of the drawn pair
===============================

Failure
-------
The first GDS from the layout script matched the schematic in LVS but failed
DRC in both the kit's KLayout deck and Magic's full rules, with three kinds of
error:

- met1 enclosure of mcon (m1.4, met1.4) at the right end of every gate bar;
- via1 spacing (via.2) in the 2 x 2 via arrays that tie the row rails to the
  supply verticals;
- met2 spacing (m2.2, met2.2) between the two via2 and via1 landing pads where
  a MIM plate drops onto a rail.

Cause
-----
The mcon cuts on a gate bar were spread right up to the bar's end, where the
met1 stops. The rail arrays were drawn at a 0.30 um row pitch, which leaves
0.15 um between 0.15 um cuts. The plate-drop pads are 0.4 um squares 0.5 um
apart, so 0.1 um of met2 was left between them.

Fix
---
The gate-bar mcons keep 0.06 um from the bar ends, the rail ties use one row
of two via1 cuts, and a met2 bar joins the two plate-drop pads. The next run
was clean in both decks.
