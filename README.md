# Bigpico

Bigpico is a time-to-digital macro for automotive microcontrollers on SKY130 (sky130A, 1.8 V devices). It
measures the skew between the rising edges of `sig_a` and `sig_b` in steps T_R of 3 to 10 ps, and the step
holds while the macro's local supply droops. Each input runs through its own digitally controlled delay line
(DCDL). A NAND-arbiter phase detector tells which delayed edge came first, and the controller adds delay to the
leading path one step per clock until the decision flips. The result is

    T_M = t(sig_a) - t(sig_b) = (DCCB - DCCA) x T_R

A code difference converts to picoseconds only with the T_R of that chip at its temperature. T_R ranges from
4.57 to 8.57 ps over process, temperature and supply (results below), and the macro does not measure it itself.

The step is T_R = T_D/64. T_D is the difference between the two lines of a differential delay line pair (DDLP):
a long line of low-threshold cells and a short line of standard-threshold cells, sized so that both move by the
same amount when the supply moves. The pair is drawn (`layout/ddlp.py`), and its extracted netlist sits in both
paths of every bench. T_D is 366 ps at tt on the extracted pair. Two cascaded phase blenders split T_D into 8
and then 8 steps. The first stage takes sharp copies of the pair's outputs from two coarse drivers, and balance
blenders keep the count of enabled legs on each driver the same at every code. A staged PMOS header powers the
analog part down between samples.

```
                 always-on vdd                       gated rail vddv (behind hdr)
 pd ────────┬─────────────────────────> hdr ──> vddv
            │
 sig_a ── in gate ──> dcdl_a  (ddlp, coarse drivers, IS1 even/odd and balance, IS2) ──┐
 sig_b ── in gate ──> dcdl_b  (ddlp, coarse drivers, IS1 even/odd and balance, IS2) ──┴─> pdet ──┐
               te/to/tf a[23:0] ──> dcdl_a                                                       │ a_first
               te/to/tf b[23:0] ──> dcdl_b                                                       │ b_first
 clk, start ──> bigpico_ctrl + 2 x bigpico_dec <───── iso (clamp, AND pd_n) <────────────────────┘
                     └──> dcca, dccb, done
```

## Results

Figures marked (CI) are from the clean-clone CI run of commit 28be1aa (`.ci/run` with an empty HOME, 8 cores,
2026-12-25), read from its report and run folders. That run ended SIGNOFF OPEN on `signoff/bigpico.toml`, with
every failure a row of the pending list, and SIGNOFF PASS on `signoff/ddlp.toml`. The blend and path rows are
the exception: their benches are back to the decks that the clean-clone CI run of commit 110db9d ran, and
their figures are from that run. The drawn pair is extracted
(capacitance) in both paths of every bench, the macro's kit cells are extracted (capacitance) from the kit's
layout, and the other blocks are simulated from their schematics. The first circuit's column is the schematic CI
run of 2026-12-22. Nothing here is from the model, which is not built yet.

| row | limit | first circuit, schematic | now, extracted pair | worst corner | margin | status |
|---|---|---|---|---|---|---|
| tr: fine step T_R, 1.62 to 1.98 V | 3.0 to 10.0 ps | 5.27 to 10.32 ps | 4.57 to 8.57 ps (CI) | ss_hot, 1.62 V | 1.43 ps | met |
| tr_supply: T_R shift across the supply range | at most 6% | 5.67% | 5.02% (CI) | ss_hot | 0.98 | met |
| tr_supply_stretch | at most 3% | 5.67% | 5.02% (CI) | ss_hot | | stretch, missed |
| dnl: DNL over the 64 codes, both paths | at most 0.7 LSB | 0.53 LSB | 0.41 LSB (CI; 0.32 tt, 0.26 ss_cold, 0.20 ff_cold, 0.15 ff_hot) | ss_hot | 0.29 | met |
| offset: abs(mean) + 3 sigma, 30 samples | within 40 ps | 106.9 ps | 30.6 ps (CI) | tt; other corners not run | 9.4 ps | met |
| wake: release to the first correct decision, first pair 6 ns after pd falls | at most 20 ns | 14.4 ns | 12.41 ns (CI, all five corners) | ss_hot | 7.59 ns | met |
| power: active power at 50 MHz | at most 1.6 mW | 1.09 mW | 1.481 mW (CI) | tt | 0.119 mW | met |
| pd_current: current with pd high | at most 5 uA | 0.16 uA | 2.17 uA (CI) | ff_hot | 2.83 uA | met |
| function_tt: code error at +150 and -150 ps | at most 3 LSB | 2.33 LSB | 0.92 LSB (CI) | tt | 2.08 | met |
| function: code error at +150 and -150 ps | at most 3 LSB | 2.50 LSB | 1.22 LSB (CI, all five corners) | ff_cold | 1.78 | met |
| model_tr, ctrl_bench, ctrl_reset, flow_slack, flow_violations | | not built | not built | | | pending |
| bufline_supply: plain buffer line's delay shift | printed | 42.0% | 24.9 to 43.9% (CI) | | | for the datasheet |

The project's own rows:

| row | limit | now, extracted pair | worst corner | status |
|---|---|---|---|---|
| tr_window: T_R inside the centred window | 3.3 to 9.0 ps | 4.57 to 8.57 ps (CI) | ss_hot | met |
| td_shift: T_D shift on the pair with its coarse drivers | at most 5% | 3.95% (CI; 1.40% at tt) | ss_hot | met |
| decision_margin: latch update to clk fall | at least 2 ns | 2.95 ns (CI, all five corners) | ss_hot | met |
| function_lowtime: sig_a falling at 12 ns | at most 3 LSB | 0.53 LSB (CI) | ss_hot | met |
| gain: leading path's own T_R against the calibration copy's | at most 2% | 3.80% at ss_cold, at most 1.52% elsewhere (CI) | ss_cold | missed, pending |
| droop: supply falling 1.80 to 1.62 V over the search | at most 3 LSB | 0.92 LSB at tt, 0.14 at ss_hot, both skews (CI) | tt | met |
| droop_step: 1 ns supply step during an edge's flight | at most 6% | 24.3 to 37.4% (CI) | ss_cold | missed, pending |
| history: delay change between 8 and 11 ns of low time | at most 0.25 LSB | 0.43 LSB (CI; 0.16 at the best corner) | ss_hot | missed, pending |
| step_history: first edge after a code step made 9 ns ahead | at most 0.25 LSB | 0.011 LSB (CI, all five corners) | ff_cold | met |
| header_inrush, rail_wake, rail_droop, header_leak | 30 mA, 8 ns, 1%, 2.5 uA | 22.0 mA, 4.55 ns, 0.45%, 0.16 uA (CI) | ff_cold, ss_hot, ff_cold, ff_hot | met |
| wake_held_input: wrong decisions with an input held at release | 0 | 0 (CI, all five corners) | | met |
| wake_input_race: sig_a rising 100 and 300 ps after pd falls, wrong decisions on the pair after it | 0 | 0 (CI, all five corners, with the flush at release) | | met |
| wake_pair_6ns: release to the first correct decision, first pair 6 ns after pd falls | at most 20 ns | 11.77 ns (CI) | ss_cold | met |
| wake_first_pair: first pair's skew error while the header's main stage turns on | at most 0.75 ps | 0.27 ps (CI, all five corners) | ss_cold | met |
| rail_sharing: one path's delay over -T_D to +T_D of skew against the other path idle | at most 0.25 LSB | 2.20 to 2.36 LSB (CI, tt, ss_hot, ff_cold) | ff_cold | missed, pending |
| blend_phase, blend_phase_fine: phase errors of the two stages | at most 0.1 step | 0.038 and 0.078 step (CI run of 110db9d, all five corners) | ff_cold | met |
| pdet_hold, pdet_decide, pdet_offset, pdet_powerup | 0, 1 ns, 2 ps, 0.5 V | 0, 0.88 ns, 0.024 ps, 0.31 V (CI) | ss_hot, ss_cold | met |
| powerup_sd, powerup_ld | at most 0.4 V | 0.376 and 0.374 V (CI) | ff_hot | met |
| path sigmas under mismatch (input gate, sd, IS1 at codes 0 and 63, IS2 at codes 0 and 63, output buffer) | 1, 4, 3.5, 3.5, 2, 2, 1.5 ps | 0.50, 3.30, 3.02, 3.41, 1.50, 1.72, 0.74 ps (CI run of 110db9d) | tt | met |
| path sigmas under mismatch (ld, T_D) | 4 ps, 1% | 5.09 ps, 1.42% (CI run of 110db9d) | tt | missed, pending |
| path_intrinsic: T_I | at most 2.5 ns at tt, 4 ns | 3.27 ns at tt, 5.15 ns at ss_hot (CI run of 110db9d) | ss_hot | missed, pending |

The drawn pair alone (`signoff run signoff/ddlp.toml` in the same CI run) ends SIGNOFF PASS: DRC clean in KLayout and
Magic, LVS matched, T_D shift 1.40% (tt), 3.95% (ss_hot) and 1.82% (ff_cold) against 5%, and its planted layout
fault caught.

At +150 ps the macro reads DCCB - DCCA = 26 at tt in the same CI run (T_R 5.98 ps from the calibration copy, 155.5 ps
measured). The plain buffer line moves 24.9 to 43.9% across the same supply range where T_R moves at most 5.02%.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| `sig_a`, `sig_b` | in | always-on | edges to compare; rise between `clk` rise and `clk` rise + 1 ns, fall between `clk` fall and `clk` fall + 2 ns (at least 8 ns low before each rise) |
| `clk` | in | always-on | 50 MHz measurement clock; the controller acts on its falling edge |
| `start` | in | always-on | a rising edge while idle or done starts a measurement |
| `pd` | in | always-on | high powers the analog part down, isolates the detector and resets the controller; hold it high for at least 0.7 us, and wait one clock after it falls before `start` |
| `dcca[5:0]`, `dccb[5:0]` | out | always-on | the codes; T_M = (DCCB - DCCA) x T_R, and code 63 reads as over range |
| `done` | out | always-on | high once the decision has flipped; read the codes while it is high |
| `vdd`, `vss` | supply | | 1.62 to 1.98 V |

The first edge pair after `pd` falls must leave at least 6 ns after `pd` falls, and each input must have been
low for at least 8 ns before its rising edge. An input that is high when `pd` falls is kept out of its line
until it falls, so the pair after that fall is the first one decided. At release both line inputs are
flushed: they rise 0.64 to 1.44 ns after `pd` falls and fall together 1.23 to 3.07 ns after it (wake bench,
five corners, CI runs of commits 110db9d and 28be1aa), so both lines have carried the same edge before the first pair. The
flush's own pulse dies in the lines while the gated rail comes up, so it does not reach the detector. The
controller discards the first decision after `start`, and a search that reaches code 63 without a flip reads as
over range (62 T_R each way, at least 186 ps).

## Set-up

On a machine with the tools below, two commands do everything:

    make demo     # the whole macro at typical, measuring +150 ps; prints the codes and the measured skew
    make test     # step-extraction tests, the drawn pair, then signoff run on both configurations in signoff/

`make demo SKEW=-1.5e-10` measures another skew. `make layout` writes `build/gds/ddlp.gds` (never committed)
and `make layout-plot` the picture in `doc/`. `make crossings` runs `signoff/crossings.toml`, the crossings of
the specification's ranges, outside CI. `.ci/run` installs the packages that the tests use and then calls
`make test`.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Python 3 with pytest, KLayout with its Python
module (`$PYTHON_EXE`), Magic and Netgen, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off
command of this machine. `signoff run` judges every row of the specification at its corners, the drawn pair's
DRC and LVS, and the planted faults, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure is listed in `signoff/pending`, which `make test` prints.

## Layout of the project

| folder | contents |
|---|---|
| `analog/` | one hand-written subcircuit per block: `ddlp`, `blend_driver`, `blend`, `dcdl`, `pdet`, `hdr`, `ingate`, `bigpico` |
| `layout/` | `ddlp.py`, the klayout.db script of the drawn pair, and `plot.py` for its picture |
| `rtl/` | `bigpico_ctrl`, `bigpico_dec` and the co-simulation wrapper `bigpico_cosim` |
| `benches/` | ngspice decks, one per figure, the includes they share, the dnl bench's code staircase with its generator, and in `macro/` the calibration copy's deck and the search's, with `run.py`, which runs them in turn |
| `steps/` | the step and DNL extraction, with tests in `tests/` |
| `signoff/` | `bigpico.toml` (every row, on the extracted pair), `ddlp.toml` (the drawn pair alone), `crossings.toml` (outside CI), the copy of the locked limits and the pending list |
| `doc/` | the design review, design notes (`doc/notes/`), attempts on open rows (`doc/attempts/`), measurements and the layout picture |

## Known limits of this cut

- A supply step during an edge's flight moves that cycle's T_R by about 30% at tt, set by the blenders after
  the pair. Three filtered-rail attempts are recorded; the one that met the row broke the history row.
- A path's delay depends on its input's low time by up to 0.43 LSB at ss_hot (0.25 at tt), from the summing
  nodes' restore after the falling edges.
- The first edge after a long idle comes out late, by about 20 ps at ss_cold before the coarse drivers, from the
  inner nodes of the short line's first stack (design note on history). Both paths share it, and the controller
  discards the first decision after `start`.
- The first stage's sigma at code 63 is 3.41 ps against 3.5 ps, met by 0.09 ps on 30 samples. Its node floats
  between the two inputs' edges when no leg is enabled on the early one.
- T_D's sigma (1.42%) and the long line's (5.09 ps) stay over their budgets of 1% and 4 ps.
- T_I is 3.27 ns at tt against 2.5 ns, set by the pair's short line and the first stage's node.
- At the crossings (`make crossings`, outside CI) T_R shifts by 6.25% at ss with low passives, 1.62 to 1.98 V
  and 125 C, against 6%. The macro meets its row at all six crossings (design note on the crossings). The
  crossings ran with the kit cells' plain netlists and were not run again with the kit cells extracted.
- With the other path running, a path's delay is about 2 to 3 LSB longer than with it idle, through the
  header's main stage that both paths share. Splitting that stage between the lines brought it to 0.23 LSB at
  tt and 0.29 at ff_cold, and is not built (attempt record on rail sharing).
- An input edge after the enable is set and before the first allowed pair still enters its line alone. Since
  the flush the pair after it is decided right at 20 ps of skew at every corner, but about 10 ps of the shift
  is left at ss_hot, and an edge after the flush has ended is not covered (design review, findings RV5).
- At the crossings the long cell's pull-up at 40 um would meet the T_R shift everywhere it was run, and it is
  not built (attempt record on T_R's supply shift).
- Only rising edges carry the code; falling edges follow the later input of each blender.
