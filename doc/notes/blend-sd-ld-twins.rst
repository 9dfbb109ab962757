Balancing the pair's load with twin blenders
============================================

Failure
-------
The design review (RV1) showed that sd and ld drive 15 to 1 and 1 to 15
enabled legs as the coarse code goes from 0 to 7, and predicted about 0.6 LSB
of DNL at the coarse boundaries.

Cause
-----
The same per-leg loading as in the second stage, on the pair's outputs.

Fix
---
Swapped-input twins of both first-stage blenders were tried. They doubled the
pair's output load, raised the ss_hot T_R shift from 6.27% to 6.37% and T_I by
about 0.4 ns, and the tt DNL of a 64-code sweep went from 0.31 to 0.37 LSB.
They were removed. The measured coarse-boundary steps are about 0.25 LSB at
tt, and the dnl row at every corner covers this.
