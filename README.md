# initio-lna

initio-lna is a 2.40 to 2.48 GHz differential low-noise amplifier, hard IP for the receive path of a
SKY130 radio chip. It runs from 1.62 to 1.98 V over -40 to 85 C. One gain stage, a capacitively
neutralized common-source nfet_01v8 pair with inductive source degeneration and no cascode, drives a
source follower per side into the mixer (150 fF per side). Cross-coupled MIM capacitors C_N from each
drain to the opposite gate cancel the pair's Cgd for the differential signal, so the stage is unilateral
without a cascode's headroom and noise. A self-biased constant-gm reference in res_high_po sets the pair's
current through a replica device, and the inductors are lumped Q = 10 models outside the core.

```
                                 VDD
                                  |
                                R_CM                        lna_load
                                  | VCM (common mode only, not decoupled)
                 +--------+-------+-------+--------+
                Ld+      R_D+            R_D-     Ld-       ind_q10
                 +---+----+                +---+---+
                     | DP                      | DN
      C_N+ DP -> GN  |                         |  C_N- DN -> GP               lna_core
 RFIN_P - Cblk+ - Lg+ - R_g - GP -| M1     M2 |- GN - R_g - Lg- - Cblk- - RFIN_N
          lna_match   ind_q10     | SP     SN |        ind_q10   lna_match
                                 Ls+         Ls-      ind_q10   (lna_core is drawn)
                                  |           |
                                 VSS         VSS

 DP - lna_buf - RFOUT_P -| 150 fF          DN - lna_buf - RFOUT_N -| 150 fF
 lna_bias -> DREP (replica MR in lna_core) -> follower -> VREP -> lna_gbias (R_B+-) -> GP, GN
 lna_bias -> NBIAS -> follower sinks
```

## Results

`lna_core` (the pair, C_N, C_ex and the replica) is drawn, and every row below is judged on the whole
LNA around its extracted layout; the bias, gate-bias, load, match and follower cells are simulated from
their schematics. The IIP3 rows are judged on the complex-envelope model, which the `model` bench fits
at each corner to the whole LNA with the extracted core. The extracted tt column is from `make` (every
bench at tt), the worst column from `signoff run signoff/lna.toml` (four corners, ten mismatch samples
where a row asks for them, the run of `make datasheet`), and the schematic column from
`tclsh scripts/results.tcl --schematic ac sp noise tran startup neut model` (the same benches with the
core's schematic). All three runs were made from this revision of the circuits.

| row | limit | schematic, tt | extracted, tt | extracted, worst and where | status |
|---|---|---|---|---|---|
| gain (`ac.gain_db`) | at least 11 dB | 19.23 dB | 19.93 dB | 18.53 dB, ff_cold | met |
| nf (`noise.nf_max_db`) | at most 4.5 dB | 2.72 dB | 2.90 dB | 3.94 dB, ss_hot | met |
| s11 (`sp.s11_max_db`) | at most -8 dB | -11.8 dB | -16.4 dB | -12.6 dB, ss_hot | met |
| mu (`sp.mu_min`) | above 1 | 1.48 | 1.48 | 1.38, ss_hot sample 6 | met |
| mu_cm (`sp.mu_cm_min`) | above 1 | 1.53 | 1.51 | 1.40, ss_hot sample 6 | met |
| s12 (`sp.s12_db`) | at most -25 dB | -57.2 dB | -53.5 dB | -47.1 dB, ss_hot sample 7 | met |
| iip3 (`model.iip3_dbm`, model) | at least -12 dBm | -2.54 dBm | -2.66 dBm | -7.35 dBm, ss_cold | met |
| power (`tran.power_mw`) | at most 13 mW at tt | 12.46 mW | 12.45 mW | - | met |
| function_tt, function (`tran.gain_db`) | at least 11 dB | 19.25 dB | 19.92 dB | 18.52 dB, ff_cold | met |
| startup_time (`startup.settle_us`) | at most 10 us | 0.49 us | 0.64 us | 0.83 us, ss_hot, 1 us ramp | met |
| startup_current (`startup.idd_ma`) | at least 1 mA | 6.91 mA | 6.91 mA | 4.64 mA, ss_cold | met |
| model_gain (`model.gain_err_db`) | at most 0.5 dB | 0.013 dB | 0.006 dB | 0.013 dB, ss_cold | met |
| nf_stretch (stretch) | at most 3.0 dB at tt | 2.72 dB | 2.90 dB | - | met |
| iip3_stretch (stretch, model) | at least -8 dBm | -2.54 dBm | -2.66 dBm | -7.35 dBm, ss_cold | met |
| neut_residual (the project's row) | within 25 % | -2.4 % | 2.5 % | 19.6 %, ff_cold sample 2 | met |

Lg, Ls, Ld, R_D and C_N are tuned on the extraction, so the schematic column is a reference and not a
design point (its gain peaks at 2.61 GHz). The supply current spreads with sigma 0.139 mA over the ten
samples of `make` (2.0 % of 6.91 mA). The transistors' own two-tone IIP3 (`make iip3-cross-check`,
tones at 2.44 and 2.46 GHz) is -3.15 dBm at tt and -7.22 dBm at ss_cold, beside the model's -2.66 and
-7.35 dBm. Every row also holds at eight crossed corners run outside CI (`make crossed-corners`), where
the lowest IIP3 is -7.15 dBm (ss, 1.98 V, -40 C) and the highest NF 3.46 dB (ss, 85 C, low resistors and
MIM). The datasheet, `doc/datasheet.md`, gives every row with its minimum, typical and maximum and its
main curves.

The drawn core, judged alone by `signoff run signoff/lna_core.toml` (SIGNOFF PASS):

| figure | value |
|---|---|
| area of `lna_core` (bounding box) | 3206 um^2 |
| DRC in Magic (full rules) and in the kit's KLayout deck | no errors |
| LVS in netgen, and in the kit's KLayout deck (`make lvs-klayout`) | match |
| gate path and source path resistance, drawn (`make layout`) | 2.34 ohm and 0.75 ohm a side |
| gate wiring to substrate, extracted | 19.8 fF a side |
| neutralization residual of the pair alone (`core_neut`), four corners, ten samples | -17.0 to 16.3 % |
| the layout fault (a C_N cross wire on its own side's gate) | caught by LVS |

![lna_core, drawn layout](doc/lna_core_layout.png)

The last line of `signoff run signoff/lna.toml` is SIGNOFF PASS: every binding row is met on the
extracted core at every corner and sample, and both planted circuit faults are caught (a start-up
device wired to the wrong gate line fails `startup_current`, and follower sinks at a quarter of their
width fail `iip3`). `signoff/pending`, which CI prints, is empty. signoff's table words every row "met
on the schematic", as it does whenever one block of a run is simulated from its schematic; its notes
name the five undrawn cells and not `lna_core`. Only SIGNOFF PASS is signed off.

## Using it

You need the SKY130 kit under `$PDK_ROOT`, ngspice, xschem, Magic, netgen, KLayout's Python module (in
`$PYTHON_EXE`), Verilator 5, gnuplot (for `make datasheet`), Tcl with tcllib, GNU make, and `signoff`, the sign-off command of this machine, which
judges every row of the specification. `.ci/run` installs the packages that are missing and checks the
rest.

```
make          # netlists and the drawn core, then every bench at the typical corner and a results table
make test     # the project's tests, KLayout's LVS of the core, then signoff run on each configuration in signoff/
```

Other targets:

| target | what it does |
|---|---|
| `make ac`, `make sp`, `make noise`, `make tran`, `make startup`, `make neut`, `make model` | one bench at tt, each named after its bench |
| `make model-bench` | builds the model's Verilator bench `build/model/lna_model_tb` |
| `make iip3-cross-check` | the two-tone IIP3 of the transistors at tt and ss_cold, recorded in `doc/runs/iip3-cross-check.md` |
| `make crossed-corners` | the shortest benches at eight crossed corners, recorded in `doc/runs/crossed-corners.md` |
| `make datasheet` | the sign-off run and the curve runs behind `doc/datasheet.md`, and its plots |
| `make layout` | draws `lna_core` with Magic into `build/layout/` and prints its gate and source path resistance |
| `make lvs-klayout` | LVS of the drawn core in the kit's KLayout deck |
| `make layout-png` | remakes `doc/lna_core_layout.png` from the GDS |
| `make review` | the design sweeps, recorded in `doc/runs/review-tt.md` |
| `make neut-centre` | the core's neutralization at the corners and MIM corners, recorded in `doc/runs/neut-centre.md` |

`signoff run signoff/lna_core.toml` runs DRC, LVS, extraction, the core's own row and the layout fault.
`signoff extract signoff/lna_core.toml lna_core` writes the extracted netlist of the core in seconds.

| port | direction | description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground and substrate |
| RFIN_P, RFIN_N | input | differential RF input, 100 ohm, blocked on chip |
| RFOUT_P, RFOUT_N | output | follower outputs to the mixer, 0.66 V DC at tt (`make`, extracted) |

## Sources

| path | contents |
|---|---|
| `xschem/` | leaf cells `lna_core`, `lna_bias`, `lna_gbias`, `lna_match`, `lna_load`, `lna_buf`: a schematic and a symbol each |
| `layout/lna_core.tcl` | the Magic script that draws `lna_core` |
| `model/` | the complex-envelope model `lna_model.sv`, its Verilator bench, and the characteriser's deck `characterise.sp` |
| `spice/` | top level `lna.spice` with the lumped inductors (`ind_q10.spice`), R_g and the wire loads outside the core |
| `benches/` | the bench fixture `lna_fixture.spice` (the LNA with its supply, source resistors and loads), the ngspice decks `ac`, `sp`, `noise`, `tran`, `startup`, `neut`, `core_neut`, and their measurement code |
| `sweeps/` | decks of the design sweeps (`make review`), the two-tone check and the datasheet's curves |
| `scripts/` | the model's characteriser, the results table, the datasheet's plots, the records of the longer runs, KLayout's LVS netlist writer and the layout picture's generator |
| `tests/` | `run.tcl` with known-answer cases in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the configurations `lna.toml` and `lna_core.toml`, their locked limits, the cell list and model bench they share (`lna.cells.toml`), `pending`, and in `signoff/sweeps/` the configurations of the design sweeps, the two-tone check, the crossed corners and the datasheet's curves |
| `doc/datasheet.md` | the datasheet: pins, operating conditions, characteristics over the corners, curves, and how to use the SPICE view and the model |
| `doc/measurements.md` | how the measurement code and the characteriser are called and what they print |
| `doc/design_review.rst` | the design review: each finding, its fix and the run that covers it |
| `doc/design-notes.md` | design failures met on the way, with cause and fix |
| `doc/runs/` | recorded design runs |
