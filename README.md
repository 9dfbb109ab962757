# Bigpico

Bigpico is a time-to-digital macro for automotive microcontrollers on SKY130 (sky130A, 1.8 V devices). It
measures the skew between the rising edges of `sig_a` and `sig_b` in steps T_R of 3 to 10 ps, and the step
holds while the macro's local supply droops. Each input runs through its own digitally controlled delay line
(DCDL). A NAND-arbiter phase detector tells which delayed edge came first, and the controller adds delay to the
leading path one step per clock until the decision flips. The result is

    T_M = t(sig_a) - t(sig_b) = (DCCB - DCCA) x T_R

The step is T_R = T_D/64. T_D is the difference between the two lines of a differential delay line pair (DDLP):
a long line of low-threshold cells and a short line of standard-threshold cells, sized so that both move by the
same amount when the supply moves. The pair is drawn (`layout/ddlp.py`), and its extracted netlist sits in both
paths of every bench. T_D is 366 ps at tt on the extracted pair. Two cascaded phase blenders split T_D into 8
and then 8 steps. A staged PMOS header powers the analog part down between samples.

```
                 always-on vdd                       gated rail vddv (behind hdr)
 pd ────────┬─────────────────────────> hdr ──> vddv
            │
 sig_a ── in gate ─────────────> dcdl_a  (ddlp, IS1 even/odd, IS2) ──┐
 sig_b ── in gate ─────────────> dcdl_b  (ddlp, IS1 even/odd, IS2) ──┴─> pdet ──┐
               te/to/tf a[23:0] ──> dcdl_a                                       │ a_first
               te/to/tf b[23:0] ──> dcdl_b                                       │ b_first
 clk, start ──> bigpico_ctrl + 2 x bigpico_dec <───── iso (clamp, AND pd_n) <────┘
                     └──> dcca, dccb, done
```

## Results

Every figure below comes from `signoff run signoff/bigpico.toml` in the CI run of a fresh clone on 2026-12-23
(67 minutes on 8 cores, commit 95efb63), with the drawn pair extracted (capacitance) in both paths of every
bench. The other blocks are simulated from their schematics. That run ended SIGNOFF FAIL only because its
pending list still held the first circuit's rows. The list was rewritten from its report with no change to a
circuit, so the next CI run should end SIGNOFF OPEN. No CI run of that commit has finished yet. The first circuit's column is the schematic CI run of 2026-12-22,
for comparison; the final pair's schematic was not run through these benches. Nothing here is from the model,
which is not built yet. Open rows stand in `signoff/pending`.

| row | limit | first circuit, schematic | now, extracted pair | worst corner | margin | status |
|---|---|---|---|---|---|---|
| tr: fine step T_R, 1.62 to 1.98 V | 3.0 to 10.0 ps | 5.27 to 10.32 ps | 4.61 to 8.65 ps | ss_hot, 1.62 V | 1.35 ps | met |
| tr_supply: T_R shift across the supply range | at most 6% | 5.67% | 5.27% | ss_hot | 0.73 | met |
| tr_supply_stretch | at most 3% | 5.67% | 5.27% | ss_hot | | stretch, missed |
| dnl: DNL over the 64 codes, both paths | at most 0.7 LSB | 0.53 LSB | 0.61 LSB | ff_hot | 0.09 | met |
| offset: abs(mean) + 3 sigma, 30 samples | within 40 ps | 106.9 ps | 57.5 ps | tt | -17.5 ps | missed, pending |
| wake: release to the first correct decision | at most 20 ns | 14.4 ns | 13.0 ns | ss_hot | 7.0 ns | met |
| power: active power at 50 MHz | at most 1.6 mW | 1.09 mW | 1.27 mW | tt | 0.33 mW | met |
| pd_current: current with pd high | at most 5 uA | 0.16 uA | 2.16 uA | ff_hot | 2.84 uA | met |
| function_tt: code error at +150 and -150 ps | at most 3 LSB | 2.33 LSB | 1.21 LSB | tt | 1.79 | met |
| function: code error at +150 and -150 ps | at most 3 LSB | 2.50 LSB | 2.09 LSB | ss_cold | 0.91 | met |
| model_tr, ctrl_bench, ctrl_reset, flow_slack, flow_violations | | not built | not built | | | pending |
| bufline_supply: plain buffer line's delay shift | printed | 42.0% | 24.0 to 42.0% | | | for the datasheet |

The project's own rows from the same run:

| row | limit | now, extracted pair | worst corner | status |
|---|---|---|---|---|
| tr_window: T_R inside the centred window | 3.3 to 9.0 ps | 4.61 to 8.65 ps (trsup figures of the run above; the row was added after it) | ss_hot | met |
| td_shift: T_D shift on the pair with its blender load | at most 5% | 4.96% | ss_cold | met |
| decision_margin: latch update to clk fall | at least 2 ns | 2.33 ns | ss_hot | met |
| gain: leading path's own T_R against the calibration copy's | at most 2% | 3.62% | tt | missed, pending |
| droop: supply falling 1.80 to 1.62 V over the search | at most 3 LSB | 2.21 LSB | tt | met |
| droop_step: 1 ns supply step during an edge's flight | at most 6% | 36.4% | ss_cold | missed, pending |
| history: delay change between 8 and 11 ns of low time | at most 0.25 LSB | 0.76 LSB | ss_cold | missed, pending |
| header_inrush: peak current at release | at most 30 mA | 22.0 mA | ff_cold | met |
| wake_held_input: wrong decisions with an input held at release | 0 | 0 | | met |
| blend_phase: first-stage phase error | at most 0.1 step | 0.122 step | ff_cold, 1.62 V | missed, pending |
| path sigmas under mismatch (input gate, sd, output buffer) | 1, 4, 1.5 ps | 0.49, 2.81, 0.96 ps | tt | met |
| path sigmas under mismatch (ld, T_D, IS1, IS2) | 4 ps, 1%, 3.5 ps, 2 ps | 4.96 ps, 1.45%, 17.5 ps, 5.6 ps | tt | missed, pending |
| path_intrinsic: T_I | at most 2.5 ns at tt, 4 ns | 3.47 ns at tt, 5.83 ns | ss_hot | missed, pending |

The drawn pair alone (`signoff run signoff/ddlp.toml`, 2026-12-23) ends SIGNOFF PASS: DRC clean in KLayout and
Magic, LVS matched, T_D shift 1.57% (tt), 3.16% (ss_hot) and 3.80% (ff_cold) against 5%, and its planted layout
fault caught.

At +150 ps the macro reads DCCB - DCCA = 26 at tt (T_R 6.05 ps from the calibration copy, 157 ps), 18 at ss_hot
(T_R 8.72 ps) and 34 at ff_cold. At tt the 1.21 LSB of error splits into 0.53 LSB of gain (the lines' own step
against the calibration copy's), 0.42 LSB of INL at code 26 and 0.26 LSB of quantisation (design note on the
error budget). The plain buffer line moves 24 to 42% across the same supply range where T_R moves at most
5.27%.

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
until it falls, so the pair after that fall is the first one decided. The controller discards the first
decision after `start`, and a search that reaches code 63 without a flip reads as over range (62 T_R each way,
at least 186 ps).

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
| `analog/` | one hand-written subcircuit per block: `ddlp`, `blend`, `dcdl`, `pdet`, `hdr`, `ingate`, `bigpico` |
| `layout/` | `ddlp.py`, the klayout.db script of the drawn pair, and `plot.py` for its picture |
| `rtl/` | `bigpico_ctrl`, `bigpico_dec` and the co-simulation wrapper `bigpico_cosim` |
| `benches/` | ngspice decks, one per figure, the includes they share, and the dnl bench's code staircase with its generator |
| `steps/` | the step and DNL extraction, with tests in `tests/` |
| `signoff/` | `bigpico.toml` (every row, on the extracted pair), `ddlp.toml` (the drawn pair alone), `crossings.toml` (outside CI), the copy of the locked limits and the pending list |
| `doc/` | the design review, design notes (`doc/notes/`), attempts on open rows (`doc/attempts/`), measurements and the layout picture |

## Known limits of this cut

- CI took 67 minutes on 8 cores for `signoff/bigpico.toml` alone, over its 60-minute aim; the dnl and macro
  benches are the long tail.
- The offset (57.5 ps) misses. The first-stage blender's mismatch dominates, and its legs cannot grow until the
  pair's outputs stop feeling the count of enabled legs.
- The reading's gain error is 3.6% at tt: the lines' own step, read on the first edge after each code step as
  the search uses it, sits under the calibration copy's settled step.
- A supply step during an edge's flight moves that cycle's T_R by 25 to 36%, set by the blenders after the pair.
- A path's delay depends on its input's low time by 0.76 LSB at ss_cold, and the first edge after a long idle
  comes out up to 22 ps late at tt (37 ps at ss_cold). Both paths share it, and the controller discards the first
  decision after `start`.
- At the crossings (`make crossings`, outside CI) T_R shifts 6.51% at ss with low MIM and resistance; dnl is met
  at all six crossings, and the macro bench was not run there (design note on the crossings).
- Only rising edges carry the code; falling edges follow the later input of each blender.
