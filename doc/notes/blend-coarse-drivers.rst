Coarse drivers and a balanced first stage
=========================================

Design
------
The first-stage blenders (IS1) no longer take the pair's slow outputs. Each
of sd and ld drives one ``blend_driver``, two inverters, and the drivers'
sharp copies (sdb and ldb) feed four blenders: the even and odd ones and two
balance blenders with the inputs swapped and the same thermometers. The
balance blenders' outputs are left open.

- The driver's input inverter (n 4/0.7 um, p 9.5/0.7 um) has the gate area of
  the two IS1 blenders' legs that loaded sd and ld before, so the pair keeps
  the load it was centred with.
- Its output inverter (n 6/0.15, p 14/0.15) drives 32 legs with an edge of
  about 230 ps (10-90% at tt), well under T_D.
- With sharp inputs the node integrates 8 - k leg currents for T_D and then 8,
  so the crossing is linear in k as long as 7 legs alone have not taken the
  node to the inverter's threshold within T_D. The 8 x 8 um MIM gives 1.2 T_D
  at tt from the driver's edge to the node's midpoint with all eight legs on.
- An enabled leg loads its input more than an idle one, and a coarse step
  moves two enables. With the balance blenders each driver sees exactly 16
  enabled legs at every code, which is what lets the legs grow.
- IS1's legs are 0.6/0.7 um inputs with 1.2/0.15 um enables, IS2's 0.84/1 um
  with 1.68/0.15 um. No leg has a pull-up, and each IS1 blender's restore pair
  is 4 um wide. IS1's output inverter is n 10/0.5, p 18/0.5, and the balance
  blenders have 4 x 4 um nodes with an n 2, p 4 inverter.

Scratch runs
------------
One dcdl with the macro's input gate and detector load, at tt, on the
extracted pair. Sigmas are from the path bench's figures with 30 mismatch
samples. DNL and INL come from a scratch deck that steps the code before
each of 64 edges and reads the first edge after each step, as the search
does, through the same step extraction as the dnl bench. The variants were
run on 2026-12-23 with ``signoff sim`` on scratch configurations that are not
kept. Variants marked "small legs" ran before the fault in the note on the
blender leg sizes was found, so their legs were 0.42/0.5 um whatever they
asked for.

.. list-table::
   :header-rows: 1

   * - variant
     - IS1 sigma (ps)
     - path sigma (ps)
     - T_I (ns)
     - DNL (LSB)
     - INL (LSB)
   * - as in the CI run (pair's edges into IS1, small legs)
     - 17.5
     - not printed
     - 3.47
     - 0.53
     - 0.61
   * - driver with a 2/1.5 um input, 8 x 8 MIM, balance, small legs
     - 11.2
     - 11.7
     - 3.78
     - 0.37
     - 0.99
   * - driver as above, 3 x 3 MIM, inverter n 6, p 10, small legs
     - 4.5
     - 6.4
     - 3.39
     - 0.52
     - 1.59
   * - faster driver (3/0.5 input), 4 x 4 MIM, inverter n 10, p 18, matched legs
     - 1.9
     - 4.2
     - 3.21
     - 0.35
     - 0.87
   * - as above, 8 x 8 MIM
     - 2.3
     - 4.5
     - 3.43
     - 0.44
     - 0.50
   * - as above, 10 x 10 MIM
     - 2.6
     - 4.7
     - 3.59
     - 0.45
     - 0.43
   * - 8 x 8 MIM without the balance blenders
     - not run
     - not run
     - not run
     - 0.45
     - 1.10
   * - 8 x 8 MIM, legs' weak hold at L = 3 um
     - not run
     - not run
     - not run
     - 0.50
     - 0.40
   * - driver input 4/0.7 and 9.5/0.7 um, 8 x 8 MIM, legs 0.84/1 um with pull-ups
     - 2.2
     - 4.3
     - 3.51
     - 0.49 (dnl bench)
     - 0.57 (dnl bench)

What the runs show:

- The sharp edge did most of the work. With the pair's slow edge, a leg's
  threshold mismatch moved its turn-on time, and IS1's delay was measured
  from sd's midpoint while the node integrated over the whole ramp.
- A smaller node is faster and matches better, but below about 1.2 T_D the
  coarse phases bow (INL 0.87 LSB with 4 x 4 um, the middle phases late by
  up to 0.11 coarse step), so 8 x 8 um was kept.
- Without the balance blenders the INL doubled, as expected from the count
  of enabled legs moving the drivers' edges.
- The weak hold at L = 3 um changed little and was not kept.

Power
-----
The power bench (``signoff sim signoff/bigpico.toml power --corner tt``, or
its scratch copy with the variant's dcdl) read 1.745 mW with the 8 x 8 um
design of the table above, against 1.27 mW before and a limit of 1.6 mW.
Each edge now charges 32 legs per driver and two more summing nodes. The
variants tried, all at tt on 2026-12-23:

.. list-table::
   :header-rows: 1

   * - variant
     - power (mW)
     - DNL (LSB)
     - INL (LSB)
   * - 8 x 8 um, legs 0.84/1 um with pull-ups, balance nodes 8 x 8 um
     - 1.745
     - 0.44
     - 0.50
   * - IS1 legs 0.6/1 um, 6.5 x 6.5 um MIM, inverter n 6, p 11
     - 1.585
     - 0.33
     - 1.03
   * - balance nodes 2 x 2 um with a minimum inverter
     - 1.601
     - 0.42
     - 0.98
   * - no pull-ups in any leg, IS1 restore 4 um
     - 1.662
     - 0.47
     - 0.61
   * - IS1 legs 0.6/0.7 um, 1.2 um enables, balance nodes 4 x 4 um
     - 1.552
     - 0.33
     - 1.09
   * - both of the last two (as built)
     - 1.466
     - 0.50
     - 0.47

The legs' pull-ups (a 0.42/0.85 um PMOS gated by the input) added a third to
each leg's gate load. With sharp inputs they are not needed to hold the
node, which the restore pair does while both inputs are low, so they were
removed from both stages. The IS1 restore pair went from 2 to 4 um, which
the note on history found to bring the node to the rail within the shortest
low time at ss_cold.

The restore was later split into two symmetric series pairs, since a single
pair kicked the second stage's node from one input only (note on the restore
pair and the coarse boundaries).
