Input edge at release: attempts
===============================

Each input gate is opened by its own enable, which is set after pd falls
while its input is low (design note on input edges at release). An input edge
that comes after the enable is set but before the first allowed pair (from
about 170 ps after pd falls at ss_hot) enters its line alone. That line then
delivers its next rising edge sooner than the other line, which has been at
rest since power-up. The project's row wake_input_race counts the wrong
decisions on the pair that follows 8 ns after such an edge falls. With the
unchanged circuit it read 1 at ss_hot and 1 at ss_cold (the +20 ps run after
the edge at about 250 ps) and 0 at tt.

The flush of attempt 2 is kept, now with three delay cells (design note on
the flush pulse through the lines). Every figure below is from 2026-12-23,
with four delay cells and the kit cells' plain netlists.

Cause
-----
We cut the wake deck of ``signoff sim signoff/bigpico.toml wake --corner
ss_hot`` down to the failing run (sig_a rising 271 ps after pd falls, pair at
+20 ps), with the drawn pair extracted in both paths, and saved every node.
The table compares the two lines 10 ps before sig_b's edge at the macro's
pin.

.. list-table::
   :header-rows: 1

   * - node
     - line a (carried the edge)
     - line b (at rest)
   * - pair, first short cell, upper stack node
     - -0.299 V
     - 0.009 V
   * - pair, first short cell, lower stack node
     - -0.302 V
     - -0.035 V
   * - first stage, disabled legs' nint
     - -0.273 V
     - -0.001 V
   * - second stage, disabled legs' nint
     - -0.291 V
     - 0.000 V
   * - first stage, enabled legs' nint
     - 1.045 V
     - 1.113 V
   * - first stage, summing nodes
     - 1.6151 V
     - 1.6199 V
   * - second stage, summing nodes
     - 1.6172 V
     - 1.6198 V

Every other node of the pair, the coarse drivers and the blenders agrees
within 1 mV. In the detector the NAND stack nodes differ by 36 mV (1.009 V
on side a, 1.045 V on side b), but the arrivals at the line outputs already
put path a first, so the detector does not set the error.

A falling input pushes the inner nodes of the short line's three-NMOS stack
about 0.3 V below vss, and they recover over hundreds of nanoseconds (design
note on delay history). At power-up they sit near vss, so the first edge
through a line at rest is slower. A disabled leg's nint follows its input
device's gate down in the same way. To see which of them matters, we held
them at vss with ideal switches in both lines of the scratch deck. The
figure is each path's delay from its pin to its line output, path a less
path b. Below -20 ps it names path a, which is the wrong way.

.. list-table::
   :header-rows: 1

   * - scratch change at ss_hot
     - path a less path b
     - decision
   * - none
     - -24.83 ps
     - wrong
   * - short line's first-cell stack nodes held at vss while head is low
     - -6.21 ps
     - right
   * - disabled legs' nint held at vss while input and enable are low
     - -22.52 ps
     - wrong
   * - both
     - -3.84 ps
     - right

The stack nodes inside the drawn pair carry about 19 of the 25 ps. The legs
carry about 2 ps, and the rest is the summing nodes' restore after 8 ns of
low time, which the history row judges.

Attempts
--------
1. Stack hold in the pair. A device to a rail cannot preset the stack nodes
   to their state after an edge, which lies below vss, so we tied them to vss
   while the cell's input is low. The state after an edge then equals the
   state at power-up. Each short cell got two minimum NMOS (0.42/0.15 um) from
   its inner nodes to vss, gated by the complement of its input (inb for the
   first cell, head for the second).

   - The four devices added to the extracted netlist in the scratch deck
     above (not drawn) gave -6.78 ps, decided right. Path a's delay rose by
     26 ps and path b's by 8 ps.
   - ``signoff sim signoff/bigpico.toml wake --corner ss_hot --schematic``
     and ``--corner ss_cold``, with the pair from its schematic, since the
     drawn pair has no hold devices: race_errors 0 at both corners,
     early_errors 0, wake 12.19 and 11.58 ns, pair_error 0.076 and 0.103 ps.
     The unchanged circuit with the pair from its schematic (same commands
     and day) read race_errors 1 at both corners, wake 12.18 and 11.57 ns and
     pair_error 0.104 and 0.087 ps, so the schematic shows the same failure.

   Not kept, because the change is inside the drawn pair. It needs a new
   layout and a run of every bench at every corner.
2. Flush at release. Both line inputs are held high from pd's fall while the
   rail comes up and fall together about 1 to 3 ns later, so both lines
   carry one falling edge before the first allowed pair. A kit nor2 of pd and
   pd_n delayed by four clkdlybuf4s50 cells drives a new flush input of both
   input gates. The gate became an AND-OR: a 1 um NMOS from y_n to vss, and a
   6 um PMOS in series with the two pull-ups. The path, history and droop_step
   benches tie flush to vss. Runs of ``signoff sim signoff/bigpico.toml wake
   --corner CORNER``, one corner at a time on one core, drawn pair extracted,
   other blocks from their schematics:

   .. list-table::
      :header-rows: 1

      * - figure
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
        - ff_hot
      * - wake_ns (row wake, at most 20)
        - 10.05
        - 12.33
        - 11.70
        - 8.68
        - 9.44
      * - early_errors (row wake_held_input)
        - 0
        - 0
        - 0
        - 0
        - 0
      * - race_errors (row wake_input_race)
        - 0
        - 0
        - 0
        - 0
        - 0
      * - pair_error_ps (row wake_first_pair, at most 0.75)
        - 0.043
        - 0.075
        - 0.122
        - 0.152
        - 0.018
      * - pair_droop_pct
        - 0.72
        - 0.77
        - 0.75
        - 0.83
        - 0.67

   The unchanged circuit read 10.07, 12.35 and 11.71 ns and 0.004, 0.006 and
   0.063 ps at tt, ss_hot and ss_cold (design note on input edges at
   release), and 0.060 and 0.43 ps at ff_cold and ff_hot (CI run of commit
   c5d7583). The other rows at tt (``signoff sim signoff/bigpico.toml hdr
   power leak --corner tt``): power 1.474 mW, against 1.474 mW in the README's
   CI figure. The header rows were met (rail_wake 3.03 ns, rail_droop
   0.38%, header_inrush 17.9 mA, header_leak 0.00016 uA). The hdr bench holds
   the header alone, so the change does not reach it.
   The leak bench read 2.169 uA at ff_hot (row pd_current, at most 5 uA)
   against 2.164 uA for the unchanged circuit, and 1.465 nA at tt against
   1.419 nA. At tt signoff reports the row as not measured, because a few nA
   looks to it like a figure in the wrong unit. The row is judged at ff_hot
   only.

   On the deck of the final ss_hot run, cut down as above, the race case
   (sig_a 270 ps after pd) gave -10.23 ps and a single sig_a edge 4.47 ns
   after pd gave -11.83 ps, both decided right. The flush takes about 12 ps
   off the first edge's lateness in a line at rest. The rest comes from the
   flush falling before the rail is fully up and from the history of the
   legs and summing nodes.

   A first cut timed the flush with six dlygate4sd3 cells (about 2 ns) and
   read race_errors 0, wake 12.33 and 11.71 ns and pair_error 0.055 and
   0.248 ps at ss_hot and ss_cold. Its deck drew 3.9 uA from vdd with pd high
   at ss_hot, against 35 nA for the unchanged circuit. A single dlygate4sd3
   cell draws about 0.64 uA at ss_hot in the kit's models, against 16 pA for
   a clkdlybuf4s50, so the cells were replaced.

   Kept. Note that the wake bench's message on the race cases now always says
   that sig_a entered line a, because it reads the line input, which the
   flush raises in every case. The path, history, droop_step, offset, macro
   and dnl benches were not rerun with the new input gate. Its rising edge
   still passes the same NMOS stack, with only the flush NMOS's drain added
   on y_n, and the change is the same in both paths.
3. Enables held off until the rail is up. pd_n reaches the enables' B1 input
   through a kit and2 of pd_n and pd_n delayed, so that the enables can be set
   only after the delay, and pd rising still clears them at once. With
   thirteen dlygate4sd3 cells (``signoff sim`` at ss_hot and ss_cold as
   above), race_errors was 0 at both corners, both race edges were held out,
   wake read 12.35 and 11.71 ns, early_errors 0 and pair_error 0.006 and
   0.076 ps. The same deck drew 8.4 uA from vdd with pd high at ss_hot,
   because of the dlygate4sd3 leakage above. With seven clkdlybuf4s50 cells
   instead (scratch deck at ss_hot), the enable was set 4.31 ns after pd fell
   and the rail reached 98% at 4.19 ns. A sig_a edge 4.17 ns after pd fell
   was held out
   and the pair after it decided right. An edge at 4.47 ns entered line a
   alone, and the pair after it gave -25.53 ps and was decided wrongly, as
   the unchanged circuit did with an edge at 271 ps (-24.83 ps). The delay
   only moves the window: the row's edges at 100 and 300 ps now fall inside
   the hold-off, and an edge just after it fails as before. Not kept.
