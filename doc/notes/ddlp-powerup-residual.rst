Residual power-up bump on the pair's outputs
============================================

Failure
-------
With every cell MIM on its idle rail, sd and ld still rose to about 0.5 V
while the supply ramped in 1 ns.

Cause
-----
The input driver's inner node and each output buffer's middle node lagged the
rail, and the output was lifted through the blenders' gate capacitance before
its pull-down turned on.

Fix
---
MIMs from the driver's inner node and the buffers' middle nodes to vdd, and
from each output to vss. The bump is now 0.17 to 0.26 V (ddlp_powerup bench at
tt, ss_cold and ff_hot). The output MIM costs about 12 ps of T_D and 0.5 ns of
in-to-ld delay at tt.
