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

RESULTS_TABLE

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

KNOWN_LIMITS
