Output buffers fed by unlike edges
==================================

Failure
-------
The first complete pair showed a 10% T_D shift at ff_cold, where its cells
alone predicted about 2%.

Cause
-----
The two output buffers were identical, but the sd buffer was driven by the
slow, threshold-delayed edge of the SVT line's pull-up and the ld buffer by
the fast edge of the LVT line. The sd buffer's delay moved about 20 ps more
across the supply range at every corner. That error counts most where T_D is
smallest, at ff_cold.

Fix
---
A larger MIM on the last long cell slows the edge into the ld buffer toward
the slope that the short line gives the sd buffer, and the long cell's PMOS
was made stronger. The spread between corners fell to about 10% of the lines'
slope ratio.
