Output slew shorter than T_D when hot
=====================================

Failure
-------
The first output buffers slewed sd and ld in 374 ps at ss_hot and 1.98 V,
where T_D was 524 ps. The first interpolation stage is only linear while its
input ramps overlap, so that is a linearity failure.

Cause
-----
T_D grows more with temperature than an SVT buffer slows down.

Fix
---
The buffers' last stage was weakened (1.35/3.4 um at L = 0.35 um). The 10-90%
slew now exceeds T_D at all 15 corner and supply points of the ddlp bench.
This cost about 1% of T_D shift spread.
