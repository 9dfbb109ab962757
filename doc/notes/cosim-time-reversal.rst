Co-simulation stops on a rejected timestep
==========================================

Failure
-------
The macro bench at tt stopped with ``time reversal ... in Icarus Shim VPI`` at
the falling clock edges, first at 250 ns, and signoff voided the run.

Cause
-----
d_cosim runs Icarus forward on each step that XSPICE accepts, but ngspice can
still reject a step afterwards and retry at an earlier time. Icarus cannot
step back. With the model's output delay at 10 ps nearly every output change
also took d_cosim's step-cutting path, which made such retries frequent.

Fix
---
The controller's model is declared ``irreversible=1``, its output delay is
1 ns, and the transient's largest step is 0.5 ns, so an output always goes out
directly. A 330 ns run then showed no time reversal, and the whole tt run of
+150 ps completed (``signoff sim signoff/bigpico.toml macro --corner tt``).
The codes now change 1 ns after the falling clock edge, 9 ns ahead of the next
edge pair.
