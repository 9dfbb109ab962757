Cell-level estimates for the pair
=================================

Failure
-------
Counts chosen from the cells bench predicted a 4.2% worst T_D shift for the
second cut's first pairing. The full pair gave 13.3%.

Cause
-----
With only two short cells, the first cell's response to the driver's edge and
the edge that the SVT pull-up hands to the output buffer dominate the short
line's supply slope. A cell measured between neighbours of its own kind does
not see either.

Fix
---
The second cut was tuned on the full pair, loaded by two blenders, at all five
corners.
