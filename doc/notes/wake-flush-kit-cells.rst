Flush pulse through the lines
=============================

Failure
-------
The kit cells inside the macro were first simulated from the kit's plain
netlists, which carry no junction areas and no wiring. Simulated from the
kit's layout, extracted (capacitance), the flush's four clkdlybuf4s50_1 cells
were about a third slower. In a scratch deck of the wake bench's plain case
(drawn pair extracted, other blocks from their schematics) at ss_cold the
flush then held both line inputs high until 3.95 ns after pd
fell, against 2.92 ns with the plain netlists. Its pulse passed both lines,
whose outputs rose together 7.31 ns after pd, and swallowed the first pair
6.1 ns after pd. The same deck showed the pulse passing both lines at all
five corners, and at ss_hot it wrote a decision 8.6 ns after pd, ahead of the
pair.

``signoff sim signoff/bigpico.toml wake --corner ss_cold`` on that circuit
read wake 31.77 ns (the pair 20 ns later decided), 4 early decisions in the
held cases and a first-pair error of 18.8 ps.

Cause
-----
The chain length was set on the plain netlists. The kit's Liberty at ss,
-40 C and 1.60 V gives 0.80 to 0.87 ns for a clkdlybuf4s50_1 rising output
at light load and sharp input, which matches the extracted cells.

The flush only works while its pulse dies in the lines, that is while it
ends early in the gated rail's rise. Once the rail carries the pulse, both
line outputs rise at the same instant, the detector resolves the tie either
way, and a pair close behind the pulse is absorbed into it.

Fix
---
Every bench simulates the macro's seven kit cells from the kit's layout,
extracted. The flush has three delay cells. In the scratch deck it then
ends 1.23 to 3.07 ns after pd falls over the five corners, within 0.15 ns of
the four plain cells, and its pulse dies in the lines at every corner. At
ss_cold a first pair 4.5 ns after pd was decided right. The project's row
wake_pair_6ns keeps the plain case at ss_cold.

In the clean-clone CI run of commit 110db9d the wake bench read the flush's
rise at 0.64 to 1.44 ns and its end at 1.23 to 3.07 ns after pd over the five
corners, wake 8.72 to 12.41 ns with the first pair 5.97 to 6.01 ns after pd,
wake_pair_6ns 11.77 ns, no early or wrong decision, and a first-pair error of
at most 0.271 ps. The earliest first pair stays at 6 ns after pd.
