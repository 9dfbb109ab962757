Wake-up pair entering an unpowered line
=======================================

Failure
-------
In the first CI run the wake bench found no decision at ss_cold. Both line
outputs rose at 11.05 ns for either sign of skew, and the detector stayed
undecided.

Cause
-----
The bench launched its pair 2 ns after pd fell. At ss_cold the gated rail was
still at 0.03 V 2 ns after release and reached 1.58 V only after 4 ns, so the
pair passed the input gates into lines that had no supply. The lines then
powered up with their inputs high and both outputs rose with the rail at the
same instant.

Fix
---
The first edge pair may leave no sooner than 6 ns after pd falls (pin table),
and the wake bench launches it then. The wake row is then met at every corner
in CI, worst 14.4 ns at ss_hot. A pair that comes
earlier is still lost (RV6, pending). An input that is high when pd falls is
now kept out of its line until it falls (design note "Input held high when pd
falls").
The bench now prints no figure when a decision never comes, where it printed
0 before.
