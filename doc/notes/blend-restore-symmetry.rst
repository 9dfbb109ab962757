Restore pair and the coarse boundaries
======================================

Failure
-------
With 4 um restore pairs in both stages, the CI run of a fresh clone on
2026-12-23 (commit 0d3190b) read the dnl row at 0.81 LSB at ff_hot and
0.79 LSB at ff_cold, against 0.7. The largest errors sat at the coarse
boundaries and alternated in sign: the steps from code 15 to 16 and 47 to 48
were 0.8 LSB long, and those from 23 to 24, 39 to 40 and 55 to 56 about
0.55 LSB short. At tt the same design read 0.53 LSB, against 0.37 LSB with
2 um pairs in the second stage.

Cause
-----
The restore was one series pair from vdd: a PMOS gated by the blender's `a`
input at the rail and one gated by `b` at the summing node. Only the node-side
device couples its gate's edge into the node, so a rising `b` kicks the node
and a rising `a` does not. In the first stage `b` is always ldb, the late
input, and the kick is the same at every code. In the second stage the early
input is ye at even coarse codes and yo at odd ones, so the kick lands before
or after the node's crossing depending on the coarse code, and every coarse
boundary gains or loses part of a step. Doubling the pair's width for the
history row doubled the kick.

Fix
---
The restore is now two series pairs in parallel, each half the width, one with
`a` at the rail and one with `b` at the rail. Both inputs then couple the same
gate into the node. The restore strength is unchanged. Runs of the dnl bench
on the final circuit (``signoff sim signoff/bigpico.toml dnl --corner
CORNER``, 2026-12-23, extracted pair):

.. list-table::
   :header-rows: 1

   * - corner
     - one 4 um pair (CI run)
     - 2 um pair in the second stage
     - two symmetric pairs
   * - tt
     - 0.53 LSB
     - 0.37 LSB
     - 0.23 LSB
   * - ff_cold
     - 0.79 LSB
     - 0.51 LSB
     - 0.56 LSB
   * - ff_hot
     - 0.81 LSB
     - 0.53 LSB
     - 0.34 LSB

The ss corners were not rerun before the final CI run. The history row at tt
read 0.247 LSB with one 4 um pair and 0.265 LSB with the symmetric pairs.
