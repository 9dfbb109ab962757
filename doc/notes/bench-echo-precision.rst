Edge times printed with six digits
==================================

Failure
-------
The first dnl run at tt showed steps alternating between -1.0 and +0.77 LSB
from code 49 on.

Cause
-----
ngspice's echo prints six significant digits, which past 1 us of run time is
10 ps of resolution, more than one LSB.

Fix
---
The dnl bench records each edge's time from the start of its own cycle, so no
time exceeds 20 ns and the resolution is 0.01 ps. The DNL at tt then read
0.445 LSB.
