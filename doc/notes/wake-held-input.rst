Input held high when pd falls
=============================

Design
------
Each input gate is now opened by its own enable instead of pd_n. The enable is
a kit o21a on the always-on rail that is set while pd is low and its input is
low, and then holds itself through its second input until pd rises. An input
that is high when pd falls therefore never reaches its line. Its falling edge
is dropped as well, and the first pair after it meets two lines that have both
been at rest since power-up. The input gates' A pins, and so the edge paths,
are unchanged.

Failure
-------
The wake bench's held cases raise one input at 1 ns, while pd is still high,
and release pd at 2 ns. The input then falls at 13 ns, and a pair with 20 ps of
skew follows at 21 ns. Without the enables the detector decided the wrong way
at ss_cold (wake bench on the schematic, 2026-12-23, early_errors 2 of 6 runs:
sig_a held with sig_b leading, and sig_b held with sig_a leading). The case
where the input falls 1 ns after release, while the rail is still coming up,
was decided correctly.

Cause
-----
The held input passed its gate as soon as pd fell, and its falling edge ran
through its line alone. A line that carried a falling edge 8 ns earlier
delivers its next rising edge about 37 ps sooner at ss_cold than a line that
has been at rest since power-up (arrivals at the detector, same run). That
exceeds the 20 ps skew. In normal operation both lines carry a falling edge
every cycle, so the shift is common to both paths.

Fix
---
The enables described above. With them the held cases arrive at the detector
with the same 19 ps difference as the plain case, and early_errors is 0 at
every corner (wake bench on the schematic, 2026-12-23). The wake figure is
unchanged within 0.02 ns.

Rule for the first pair
-----------------------
The first edge pair after pd falls must leave at least 6 ns after pd falls,
and each input must have been low for at least 8 ns before its rising edge.
An input that is high when pd falls is ignored until it falls, so the pair
after that fall is the first one decided. The held cases test exactly this
timing, with the fall 1 ns and 11 ns after release.
