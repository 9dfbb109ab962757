Rail sharing between the two paths: attempts
============================================

The project's rail_sharing row holds one path's delay change over a skew of
-T_D to +T_D, against its delay with the other path idle, to 0.25 LSB at tt,
ss_hot and ff_cold (skew bench, design note on rail sharing). In the built
circuit both delay lines, their coarse drivers and blenders, and the detector
run from the gated rail vddv. The header feeds it through a main stage of
16 HVT devices of W 100 um, and the rail carries 8 MIMs of 30 x 30 um (22.0 pF
on the hdr bench at tt, with its stand-in load). The built circuit reads
2.61 LSB at tt, and most of that is common to every skew. A path is 1.5 to
2.6 LSB slower while the other path runs.

What the attempts show
----------------------
- Decoupling does not set the coupling. Doubling the MIMs left every figure
  where it was, within 0.02 LSB.
- A series filter in front of each line's own decoupling, with a time
  constant of some hundreds of picoseconds, is short against a flight of
  about 3.3 ns. The other path's current still crosses the shared main stage
  for its whole flight, and the change at zero skew only fell from 12.9 to
  9.6 ps. The lines' own drop across the filter cost 14% of T_R.
- With the main stage split in two halves, one per line, the common part
  is gone (within 0.05 LSB at every skew where the other path lags). The
  coupling is therefore the drop across the shared main stage while the other
  path's edge is in flight. What is left is up to 0.41 LSB on the leading
  path alone, at leads of 48 to 330 ps, and it changes sign from one point to
  the next.
- That residue comes from the bench's time step rather than the circuit.
  With the largest time step at 10 ps instead of 20 ps, attempt 3 stays
  within 0.07 LSB at every point of both sweeps (scratch checks below).

Attempts
--------
Every run is ``taskset -c 2 signoff sim signoff/bigpico.toml skew --corner
tt`` (attempt 2 on core 3 of a second clone, ``taskset -c 3``), at tt on
2026-12-23, with the drawn pair extracted in both paths and the other blocks
from their schematics. The unchanged circuit's figures are the tt run of the
design note on rail sharing.

.. list-table::
   :header-rows: 1

   * - circuit
     - T_R
     - T_D
     - skew_zero_lsb
     - skew_full_lsb
     - skew_lsb
     - skew_spread_lsb
   * - unchanged
     - 5.91 ps
     - 378 ps
     - 2.61
     - 2.08
     - 2.61
     - 0.66
   * - 1, MIM decoupling doubled
     - 5.91 ps
     - 378 ps
     - 2.61
     - 2.07
     - 2.61
     - 0.64
   * - 2, each line on its own filtered branch
     - 5.09 ps
     - 326 ps
     - 2.09
     - 1.98
     - 2.09
     - 0.40
   * - 3, each line on its own half of the main stage
     - 5.88 ps
     - 376 ps
     - 0.41
     - 0.36
     - 0.41
     - 0.68

None of the three meets the row, so none is kept and the circuit on the
branch is the unchanged one.

1. Eight more MIMs of 30 x 30 um on vddv inside ``hdr``, 16 in all. They
   add 7200 um2 of capm and take the rail from 22.0 to 36.6 pF on the hdr
   bench. The skew figures did not move. The hdr bench (``taskset -c 3
   signoff sim signoff/bigpico.toml hdr --corner tt``, and ``--corner
   ff_cold``, 2026-12-23, schematic) gives the cost:

   .. list-table::
      :header-rows: 1

      * - hdr figure
        - unchanged, tt
        - attempt 1, tt
        - unchanged, ff_cold
        - attempt 1, ff_cold
      * - rail_ns (limit 8 ns)
        - 3.03
        - 3.48
        - 2.12
        - 2.44
      * - inrush_ma (limit 30 mA)
        - 17.9
        - 23.9
        - 22.0
        - 38.6
      * - droop_pct (limit 1%)
        - 0.380
        - 0.375
        - 0.447
        - 0.438
      * - discharge_ns
        - 140
        - 281
        -
        -

   The soft-start stage now charges two thirds more capacitance, so the
   inrush row is missed at ff_cold. The wake bench was not run.

2. Line a and line b each run from their own branch, vddv_a and vddv_b,
   fed from vddv through five pfet_01v8 of W 10 um, L 0.15 um with the gate
   on vss (estimated at some tens of ohms, not simulated alone), and
   decoupled by four MIMs of 30 x 30 um on each branch. The header, its eight MIMs and the
   detector stay on vddv. At zero skew the change fell from 2.18 to
   1.89 LSB (12.9 to 9.6 ps). T_R fell from 5.91 to 5.09 ps and T_D from 378
   to 326 ps, which is how far each line now sags from its own edges. With
   the gate on vss the feed devices stop conducting near a threshold once
   vddv is discharged, so the branches would need their own discharge devices
   in power-down. The hdr bench holds ``hdr`` alone, which this attempt does
   not change. The wake bench (``taskset -c 2 signoff sim
   signoff/bigpico.toml wake --corner tt``, 2026-12-23, extracted pair) reads
   10.43 ns, a first-pair error of 0.246 ps and no early or race errors. Its
   pair droop of 0.31% is read on vddv, in front of the feed devices, so it
   does not show the branches' own sag. The power bench was not run.
3. The header's main stage is split, eight devices to vddv_a (line a and the
   detector) and eight to vddv_b (line b). The soft-start stage, the
   discharge device and the MIMs are split the same way, and the gate drive
   is shared. Total width, decoupling and area are unchanged. The hdr
   bench's two stand-in loads go one on each rail, and its figures, with
   those of the wake and leak benches, take the worse rail. The other path's
   current then no longer crosses the line's own header, and the common part
   went from about 2.2 LSB to 0.02 LSB. The row is still missed. The largest
   changes sit on the leading path only:

   .. list-table::
      :header-rows: 1

      * - code
        - lead of the timed path
        - change
      * - 0
        - 48 ps
        - 0.41 LSB
      * - 0
        - 95 ps
        - 0.36 to 0.38 LSB
      * - 0
        - 141 ps
        - -0.25 to -0.27 LSB
      * - 63
        - 141 ps
        - -0.36 LSB
      * - 63
        - 188 ps
        - -0.22 LSB
      * - 63
        - 329 ps
        - -0.20 to -0.21 LSB

   The lagging path stays within 0.05 LSB at every skew. The other rows of
   the benches it touches are met at tt (``taskset -c 3 signoff sim
   signoff/bigpico.toml BENCH --corner tt``, 2026-12-23, extracted pair):

   .. list-table::
      :header-rows: 1

      * - bench
        - figure
        - attempt 3
        - limit
      * - hdr
        - rail_ns, droop_pct, inrush_ma, leak_ua
        - 3.03 ns, 0.380%, 17.8 mA, 0.00016 uA
        - 8 ns, 1%, 30 mA, 2.5 uA
      * - wake
        - wake_ns
        - 10.07 ns
        - 20 ns
      * - wake
        - pair_error_ps, early_errors, race_errors
        - 0.026 ps, 0, 0
        - 0.75 ps, 0, 0
      * - wake
        - pair_droop_pct
        - 0.72%
        -
      * - power
        - power_mw
        - 1.467 mW
        - 1.6 mW

   Each line's own edges now cross half the main stage, so the droop that a
   lone edge sees is expected to double. The hdr bench cannot show this,
   because its two stand-in loads switch 20 ps apart, and it was not
   measured otherwise.

Scratch checks
--------------
These runs are copies of the run deck that the skew bench wrote for
attempt 3 (tt, extracted pair, 2026-12-23), changed as listed and run with
``taskset -c 2 ngspice -b run.sp`` or ``taskset -c 3``. They are not the
row's bench. The unchanged circuit's copy has ``hdr`` and ``bigpico`` put
back as they are on the branch.

.. list-table::
   :header-rows: 1

   * - circuit
     - change to the deck
     - sweep
     - largest change
   * - attempt 3
     - detector replaced by 1 Mohm on each of its outputs
     - code 0
     - 0.45 LSB (leading path, 48 ps lead)
   * - attempt 3
     - largest time step 10 ps
     - code 0
     - 0.067 LSB
   * - attempt 3
     - largest time step 10 ps
     - code 63
     - 0.060 LSB
   * - unchanged
     - largest time step 10 ps
     - code 0
     - 2.34 LSB

Without the detector the residue stays, so the detector's input load is not
its cause. At the 10 ps step it falls below 0.07 LSB at both codes, with
T_R at 5.86 ps, while the unchanged circuit still reads 2.0 to 2.3 LSB at
every skew, now on a smooth trend. Only the leading path has the other
path's input edges, whose 40 ps ramps are breakpoints of the transient,
inside its own flight, and its idle reference has none. At the 20 ps step
its delay therefore moves with where those breakpoints fall. This is the
scatter that the design note on rail sharing could not separate from the
circuit.

The references and one sweep took about 15 minutes of one core at the
10 ps step, against about 14 minutes for the whole bench at 20 ps. The
bench's step was left as it is. With a 10 ps step, attempt 3 would meet the
row at tt, which makes it the candidate for the next cut. It was not run
at ss_hot or ff_cold.

Attempt 3 with the bench's tighter tolerance
--------------------------------------------
After these attempts the skew bench moved to trtol = 1 with steps of up to
0.5 ns (note on bench tolerance). Attempt 3 on that bench
(``signoff sim signoff/bigpico.toml skew --corner tt`` and ``--corner
ff_cold``, 2026-12-24, extracted pair):

.. list-table::
   :header-rows: 1

   * - corner
     - T_R
     - skew_zero_lsb
     - skew_full_lsb
     - skew_lsb
     - skew_spread_lsb
   * - tt
     - 5.86 ps
     - 0.18
     - 0.23
     - 0.23
     - 0.41
   * - ff_cold
     - 4.49 ps
     - 0.24
     - 0.29
     - 0.29
     - 0.41

The row is met at tt and missed at ff_cold by 0.04 LSB, and ss_hot was not
run. The split header changes the header's ports and the power plan of the
macro, so it needs a design review and a run of every bench at every corner
before it can go in. It is the best figure on the row, 0.29 LSB, and it is
not built.

What was not run
----------------
No attempt was run at ss_hot or ff_cold, where the row is also judged. The
wake bench was not run for attempt 1, and the power bench not for
attempts 1 and 2. Attempt 3 was not run through the leak, droop,
droop_step, history and macro benches. None of the attempts was run with
mismatch.
