Channel length of the delay cells
=================================

Failure
-------
With both lines' devices at L = 0.35 um, as first planned, the best choice of
counts still left a T_D supply shift of about 9.7% at one corner, against a
budget of 5%.

Cause
-----
In this kit the two cells do not follow one alpha-power law. On the cells
bench the SVT cell's relative supply sensitivity swung from 93 to 171 %/V
with temperature, while the LVT cell's stayed between about 60 and 76 %/V.
Counts chosen at one corner are then wrong at the others.

Fix
---
The specification fixes the long line's LVT devices at L = 0.35 um. The short
line's SVT devices are free, and a sweep of about 60 cell variants found that
an SVT pull-down at L = 0.5 um tracks the LVT cell best over temperature. A
first cut with the LVT pull-down at L = 0.15 um reached 5.29% (ss_hot) and
5.20% (ff_cold). That length departs from the specification and was not
kept. The retuned pair has both LVT devices at L = 0.35 um.
