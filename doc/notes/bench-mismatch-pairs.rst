Fixed 1 ps pairs under mismatch
===============================

Failure
-------
Mismatch samples of the pdet bench were voided when a sample's offset exceeded
1 ps.

Cause
-----
The fixed pairs of plus and minus 1 ps then both fell on the same side of the
balance point, the decision-time measure found nothing, and signoff voids a
run whose measure fails.

Fix
---
The offset search runs first, and the 1 ps pairs are placed 1 ps either side
of the balance point it found.
