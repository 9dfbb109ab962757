First-stage blender held back at ff_hot
=======================================

Failure
-------
The first stage's phase error reached 0.20 step at ff_hot, worst at mid k,
against 0.1.

Cause
-----
The idle legs on the later input held the summing node up through their
pull-ups while the early legs pulled it down. Changing the capacitor, the
channel lengths or the output inverter's threshold barely helped.

Fix
---
The leg pull-ups are very weak (0.42/0.85 um), and a restore pair of two
series PMOS pulls the node up once both inputs are low, which the weak legs
alone could not do before the next edge at ss_cold. The worst error is now
0.078 step (ff_cold) on the blend bench. Falling edges now follow the later
input and are not interpolated, so only rising edges carry the code.
