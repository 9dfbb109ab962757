Intrinsic delay: attempts
=========================

The project's rows hold the intrinsic delay T_I (input gate output to the
line's output at code 0) to 2.5 ns at tt and 4 ns at ss_hot. Each figure
below is from the path bench at tt on the extracted pair, nominal devices,
2026-12-23, unless it says otherwise.

Attempts
--------
1. Pair recentred to T_D of about 366 ps with the own input gate, blenders of
   the first circuit: 3.47 ns at tt and 5.83 ns at ss_hot (CI run of a fresh
   clone on commit 95efb63), against 4.24 ns for the first circuit
   (schematic).
2. Coarse drivers in front of IS1 with a 4 x 4 um IS1 node, so that the node
   falls in about 0.85 T_D: 3.21 ns at tt (scratch variant, note on the coarse
   drivers). The coarse phases bowed (INL 0.87 LSB), so it was not kept.
3. Coarse drivers with the 8 x 8 um IS1 node, legs of 0.6/0.7 um and no leg
   pull-ups, as built: see the README for the CI figure.

Analysis
--------
At tt the path bench splits T_I of the as-built line into the input gate
(63 ps), the pair's driver (188 ps), its short line and output buffer
(about 1.36 ns to sd), the coarse driver (about 0.27 ns), IS1's node and
inverter (about 0.9 ns), IS2 (about 0.6 ns) and the output buffer (0.1 ns).
IS1's node must take at least T_D from the driver's edge to its threshold,
so the short line is where 0.5 ns or more could come from. Its cells set the
pair's supply compensation with the long line's, so a shorter short line is
a new centring of the pair, with its layout and the td_shift and tr_supply
rows run again at every corner. That was not attempted in this build, and
the rows stay open.
