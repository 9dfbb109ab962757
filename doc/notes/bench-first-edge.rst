First edge after the operating point
====================================

Failure
-------
The first dnl run at tt read 1.10 LSB of DNL at code 0 to 1.

Cause
-----
The first edge after ngspice's operating point comes out about 1 LSB later
than the steady-state edges, as a blender node that has had a whole cycle to
recover differs from its DC value. Which node is still settling has not been
found.

Fix
---
The dnl bench spends one cycle at code 0 before the first measured edge. The
trsup and blend benches time first edges at every point, so their differences
are consistent. The macro's calibration line measures its second and seventh
edges.
