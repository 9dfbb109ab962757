Bisection bounds lost between runs
==================================

Failure
-------
The detector's offset search failed with ``RHS invalid`` after its first
step.

Cause
-----
A vector made with ``let`` belongs to the current plot, and the next ``tran``
opens a new plot, so the bounds vanished.

Fix
---
Values that must outlive a ``tran`` are kept in ``set`` variables. The pdet
bench's bisection, and the macro's offset and wake benches, which had the same
fault before their first run, do so.
