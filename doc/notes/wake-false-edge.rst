False edge at wake-up
=====================

Failure
-------
The first wake bench at tt found no decision within 22 ns of the header's
release. Both delay line outputs rose together 2.3 ns after release, before
the first edge pair could reach them, and stayed high while the pair passed,
so the detector saw one simultaneous pair of edges and stayed undecided.

Cause
-----
Every MIM in the lines had its bottom plate on vss. While the gated rail ramps
in about 1 ns, a node that idles high is held back by its capacitor, so the
stage after it pulls up with the rail. The blenders' summing nodes, with the
largest capacitors and the weakest drive, do this most, and the pulse passes
to the line output as a rising edge on both paths at once. In silicon,
mismatch would turn it into a false decision before the first real pair.

Fix
---
Each MIM's bottom plate goes to the rail that its node idles at with the
input low: vdd for an idle-high node, vss for an idle-low one. Every node
then powers up in its idle state. For a steady supply both rails are the same
AC ground, so the delays do not change.
