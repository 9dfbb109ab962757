Co-simulation hangs on a wide output port
=========================================

Failure
-------
The first controller wrapper had one 61-bit output vector. ngspice ran until the
controller first changed a code on a falling clock edge, then hung with no
message and no progress.

Cause
-----
We narrowed it with a counter module under d_cosim (Icarus, ``simulation="ivlng"``).
Outputs of 16 to 64 bits ran while only their low bits changed. A change of any
bit above 31 of one port hung the run, for widths of 33, 40 and 61 bits. Two
ports of 31 and 30 bits carrying the same 61 bits ran correctly. Adding a delay
to the output assignment did not help.

Fix
---
``bigpico_cosim`` has one input vector and three output ports of 13, 24 and
24 bits. The instance in the deck lists the nodes of each port from its most
significant bit down, which is the order d_cosim maps them in (checked with a
``$display`` of the input vector).
