Second-stage blender bowed by the coarse outputs' load
======================================================

Failure
-------
The second stage's k sweep showed a phase error of 0.28 step.

Cause
-----
An enabled leg loads its input more than an idle one. As wf moved legs from
the even to the odd coarse output, the spacing between the two outputs moved
by about 2 ps per leg (34 to 51 ps over k).

Fix
---
A balance blender, the fine blender's twin with its inputs swapped and its
output left open, keeps exactly eight enabled legs on each coarse output at
every code. The error fell to about 0.01 step on the blend bench. This adds a
fourth blender to each line; the change was reviewed (design review, RV1).
