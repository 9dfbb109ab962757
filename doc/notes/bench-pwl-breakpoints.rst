Timestep too small at close PWL corners
=======================================

Failure
-------
The pdet bench stopped with "timestep too small" when two PWL corners of its
input sources lay a few ps apart, at 2 ps and 1 ps skews. In one mismatch
sample the bisection then went the wrong way without an error.

Cause
-----
ngspice forces a breakpoint at every PWL corner. Two breakpoints a few ps
apart on fast edges leave no room for a step.

Fix
---
The pdet bench's sources are smooth tanh B-sources ahead of the 200 ohm
source resistance and kit buffer, with no breakpoints. That is stable at a
2 ps skew and halved the run time.
