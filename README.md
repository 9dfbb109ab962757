# Bigpico

Bigpico is a time-to-digital macro for automotive microcontrollers on SKY130 (sky130A, 1.8 V devices). It
measures the skew between the rising edges of `sig_a` and `sig_b` in steps T_R of 3 to 10 ps, and the step
holds while the macro's local supply droops. Each input runs through its own digitally controlled delay line
(DCDL). A NAND-arbiter phase detector tells which delayed edge came first, and the controller adds delay to the
leading path one step per clock until the decision flips. The result is

    T_M = t(sig_a) - t(sig_b) = (DCCB - DCCA) x T_R

The step is T_R = T_D/64. T_D is the difference between the two lines of a differential delay line pair (DDLP):
a long line of low-threshold cells and a short line of standard-threshold cells, sized so that both move by the
same amount when the supply moves. Two cascaded phase blenders split T_D into 8 and then 8 steps. A PMOS header
powers the analog part down between samples.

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

Every figure below comes from `signoff run signoff/bigpico.toml` on the schematic (no layout is extracted yet), in
the CI run of a fresh clone on 2026-12-22 (38 minutes on 8 cores, SIGNOFF OPEN). Nothing here is from the model,
which is not built yet. Open rows stand in `signoff/pending`.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| tr: fine step T_R, 1.62 to 1.98 V | 3.0 to 10.0 ps | 10.32 ps (least 5.27) | ss_hot, 1.62 V | missed, pending |
| tr_supply: T_R shift across the supply range | at most 6% | 5.67% | ss_hot | met |
| tr_supply_stretch | at most 3% | 5.67% | ss_hot | stretch, missed |
| dnl: DNL over the 64 codes, both paths | at most 0.7 LSB | 0.53 LSB | ff_hot | met |
| offset: \|mean\| + 3 sigma, 30 samples | within 40 ps | 106.9 ps | tt | missed, pending |
| wake: release to the first correct decision | at most 20 ns | 14.4 ns (11.1 at tt) | ss_hot | met |
| power: active power at 50 MHz | at most 1.6 mW | 1.09 mW | tt | met |
| pd_current: current with pd high | at most 5 uA | 0.16 uA | ff_hot | met |
| function_tt: code error at +150 and -150 ps | at most 3 LSB | 2.33 LSB | tt | met |
| function: code error at +150 and -150 ps | at most 3 LSB | 2.50 LSB | ff_cold | met |
| model_tr: timed model against transistors | at most 3% | none | | not built, pending |
| ctrl_bench, ctrl_reset | 0 failures, 0 unknown outputs | none | | not built, pending |
| flow_slack, flow_violations | slack at least 0, no violations | none | | not built, pending |
| bufline_supply: plain buffer line's delay shift | printed | 42.0% | | stretch, for the datasheet |

At +150 ps the macro reads DCCB - DCCA = 23 at tt (T_R 7.25 ps from the calibration copy, 167 ps), 15 at ss_hot
(T_R 10.72 ps) and 30 at ff_cold (T_R 5.46 ps). The plain buffer line moves 24 to 42% across the same supply
range where T_R moves at most 5.67%. The project's own rows (blocks and design budgets) are in the same report;
two of them miss: the T_D shift budget of 5% (5.19% at ff_cold) and the first blender's phase error (0.117 step
at ff_cold, 1.98 V).

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| `sig_a`, `sig_b` | in | always-on | edges to compare; rise between `clk` rise and `clk` rise + 1 ns, fall between `clk` fall and `clk` fall + 2 ns; the first pair no sooner than 6 ns after `pd` falls |
| `clk` | in | always-on | 50 MHz measurement clock; the controller acts on its falling edge |
| `start` | in | always-on | a rising edge while idle or done starts a measurement |
| `pd` | in | always-on | high powers the analog part down, isolates the detector and resets the controller; hold it high for at least 0.7 us, and wait one clock after it falls before `start` |
| `dcca[5:0]`, `dccb[5:0]` | out | always-on | the codes; T_M = (DCCB - DCCA) x T_R, and code 63 reads as over range |
| `done` | out | always-on | high once the decision has flipped; read the codes while it is high |
| `vdd`, `vss` | supply | | 1.62 to 1.98 V |

## Set-up

On a machine with the tools below, two commands do everything:

    make demo     # the whole macro at typical, measuring +150 ps; prints the codes and the measured skew
    make test     # step-extraction tests, then signoff run on every configuration in signoff/

`make demo SKEW=-1.5e-10` measures another skew. `.ci/run` installs the packages that the tests use and then
calls `make test`.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Python 3 with pytest, the sky130A kit under
`$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff run` judges every row of the
specification at its corners, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is listed in `signoff/pending`, which `make test` prints.

## Layout of the project

| folder | contents |
|---|---|
| `analog/` | one hand-written subcircuit per block: `ddlp`, `blend`, `dcdl`, `pdet`, `hdr`, `bigpico` |
| `rtl/` | `bigpico_ctrl`, `bigpico_dec` and the co-simulation wrapper `bigpico_cosim` |
| `benches/` | ngspice decks, one per figure, and the includes they share |
| `steps/` | the step and DNL extraction, with tests in `tests/` |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `doc/` | the design review, design notes (`doc/notes/`), attempts on open rows and measurements |

## Known limits of this cut

- The header turns on hard, drawing 48 to 102 mA from the always-on rail for a moment at release (hdr bench).
- Edge times in the macro, dnl, offset and wake benches are at ngspice's default tolerance, which moved T_D by
  about 2% against reltol 1e-4 on the ddlp bench; trsup runs at reltol 1e-4. The calibration copy's T_R at tt
  (7.25 ps) sits 3% above the macro lines' own (7.05 ps, dnl bench).
- Only rising edges carry the code; falling edges follow the later input of each blender.
