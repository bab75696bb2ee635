# initio-lna

initio-lna is a 2.40 to 2.48 GHz differential low-noise amplifier, hard IP for the receive path of a
SKY130 radio chip. It runs from 1.62 to 1.98 V over -40 to 85 C. One gain stage, a capacitively
neutralized common-source nfet_01v8 pair with inductive source degeneration and no cascode, drives a
source follower per side into the mixer (150 fF per side). Cross-coupled MIM capacitors C_N from each
drain to the opposite gate cancel the pair's Cgd for the differential signal, so the stage is unilateral
without a cascode's headroom and noise. A self-biased constant-gm reference in res_high_po sets the pair's
current through a replica device, and the follower sinks take part of their bias from a V_GS/R branch,
which holds their current at the high-resistor corners. The inductors are lumped Q = 10 models outside
the core. Two logic pins on the LNA's own supply set its mode: EN low powers it down to a few nA, and
STEP high drops its gain by about 12 dB for strong signals, through switched shunts across the input
pins and across the drains.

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
                                 R_s         R_s      drawn source path
                                 Ls+         Ls-      ind_q10   (lna_core is drawn)
                                  |           |
                                 VSS         VSS

 DP - lna_buf - RFOUT_P -| 150 fF          DN - lna_buf - RFOUT_N -| 150 fF
 lna_bias -> DREP (replica MR in lna_core) -> follower -> VREP -> lna_gbias (R_B+-) -> GP, GN
 lna_bias (constant-gm share + V_GS/R share) -> NBIAS -> follower sinks
 EN -> lna_bias: power-down of the reference, replica feed, pair and followers
 STEP -> lna_step_in: RFIN_P - 66 ohm - nfet - 66 ohm - RFIN_N   (low gain: 0.6 to 2.4 dB at the pins)
 STEP -> lna_step:    DP - 48 ohm - pfet - 48 ohm - DN           (low gain: about 11 dB at the drains)
```

## Results

`lna_core` (the pair, C_N, C_ex and the replica) is drawn, and every row below is judged on the whole
LNA around its extracted layout. The bias, gate-bias, load, match, follower and step cells are simulated
from their schematics. The locked rows hold with EN high and STEP low; the rows from `step` on are the
project's own rows of the modes. The IIP3 rows are judged on the complex-envelope model, which the `model` bench fits
at each corner to the whole LNA with the extracted core. The extracted tt column is from `make` (every
bench at tt), the worst column from `signoff run signoff/lna.toml` (four corners, ten mismatch samples
where a row asks for them, thirty for `idd_spread`), and the schematic column from
`tclsh scripts/results.tcl --schematic ac sp noise tran startup idd loop sinkloop neut off turnon gainchange model`
(the same benches with the core's schematic, which carries the drawn diffusion-edge stress). All three
runs were made from this revision of the circuits. For the low-gain rows that ask for samples, the tt
columns give the worst of the ten samples at tt.

| row | limit | schematic, tt | extracted, tt | extracted, worst and where | status |
|---|---|---|---|---|---|
| gain (`ac.gain_db`) | at least 11 dB | 19.33 dB | 19.95 dB | 18.53 dB, ff_cold | met |
| nf (`noise.nf_max_db`) | at most 4.5 dB | 2.62 dB | 2.90 dB | 3.90 dB, ss_hot | met |
| s11 (`sp.s11_max_db`) | at most -8 dB | -10.1 dB | -15.2 dB | -11.2 dB, ss_cold | met |
| mu (`sp.mu_min`) | above 1 | 1.47 | 1.47 | 1.37, ss_hot sample 3 | met |
| mu_cm (`sp.mu_cm_min`) | above 1 | 1.51 | 1.51 | 1.39, ss_hot sample 3 | met |
| s12 (`sp.s12_db`) | at most -25 dB | -59.5 dB | -54.2 dB | -46.3 dB, ss_hot sample 9 | met |
| iip3 (`model.iip3_dbm`, model) | at least -12 dBm | -3.09 dBm | -3.49 dBm | -7.51 dBm, ss_cold | met |
| power (`tran.power_mw`) | at most 13 mW at tt | 11.70 mW | 11.66 mW | - | met |
| function_tt, function (`tran.gain_db`) | at least 11 dB | 19.35 dB | 19.94 dB | 18.51 dB, ff_cold | met |
| startup_time (`startup.settle_us`) | at most 10 us | 0.57 us | 0.78 us | 1.19 us, ss_cold, 1 us ramp | met |
| startup_current (`startup.idd_ma`) | at least 1 mA | 6.48 mA | 6.46 mA | 4.56 mA, ss_cold | met |
| model_gain (`model.gain_err_db`) | at most 0.5 dB | 0.013 dB | 0.004 dB | 0.006 dB, ss_cold | met |
| nf_stretch (stretch) | at most 3.0 dB at tt | 2.62 dB | 2.90 dB | - | met |
| iip3_stretch (stretch, model) | at least -8 dBm | -3.09 dBm | -3.49 dBm | -7.51 dBm, ss_cold | met |
| neut_residual (the project's row) | within 25 % | -2.2 % | 2.1 % | -19.9 %, ss_cold sample 7 | met |
| replica_loop_pm (the project's row, `loop.pm_deg`) | at least 45 deg | 60.7 deg | 60.8 deg | 60.6 deg, ss_hot | met |
| sink_loop_pm (the project's row, `sinkloop.pm_deg`) | at least 45 deg | 88.8 deg | 88.8 deg | 88.6 deg, ff_cold | met |
| sink_startup (the project's row, `startup.isink_ma`) | at least 0.65 mA a side, both ramps | 0.985 mA | 0.985 mA | 0.805 mA, ss_cold | met |
| idd_spread (the project's row, `idd.idd_ma`) | mean + 3 sigma at most 7.22 mA over 30 samples at tt | - | - | 6.77 mA | met |
| step (the project's row, `ac.step_db`, pins to load) | 10.5 to 13.5 dB | 10.72 dB | 10.73 dB | 10.65 dB (ff_cold) to 11.26 dB | met |
| step_source (the project's row, `ac.step_src_db`, source to load) | 10.5 to 13.5 dB | 13.16 dB | 12.43 dB | 11.80 dB to 13.04 dB (ff_cold) | met |
| s11_low (the project's row, STEP high) | at most -10 dB, ten samples | -13.0 dB | -11.5 dB | -10.64 dB, ss_cold sample 4 | met |
| mu_low, mu_cm_low (the project's rows, STEP high) | above 1, ten samples | 1.48, 1.50 | 1.48, 1.51 | 1.37, 1.40, ss_hot sample 3 | met |
| nf_low (the project's row, STEP high) | at most 10 dB | 7.65 dB | 7.88 dB | 8.64 dB, ss_hot | met |
| power_low (the project's row, STEP high) | at most 13 mW at tt | 11.72 mW | 11.68 mW | - | met |
| off_current (the project's row, EN low) | at most 1 uA at tt; printed at every corner and at ff, 1.98 V, 85 C | 0.002 uA | 0.002 uA | 0.007 uA (ss_hot); 0.067 uA at ff, 85 C | met |
| turnon (the project's row) | at most 2 us | 0.50 us | 0.50 us | 0.74 us, ss_hot | met |
| en_restart, en_sink_restart (the project's rows) | at least 1 mA, and 0.65 mA a side | 6.48, 0.985 mA | 6.46, 0.985 mA | 4.56, 0.805 mA, ss_cold | met |
| gain_change_settle (the project's row, both edges) | at most 200 ns | 1.81 ns | 1.82 ns | 2.74 ns, ss_hot | met |
| gain_change_rating (the project's row, both edges) | at most 1.95 V | 1.79 V | 1.74 V | 1.93 V, ff_cold | met |
| pair_linearity (the project's own target, `make iip3-cross-check`, transistors) | low-gain two-tone IIP3 at least 3 dB above high gain | - | +0.72 dB | +0.72 dB (tt), +1.17 dB (ss_cold) | not met, pending |
| logic_failures, logic_reset, flow_violations and four slacks (`lna_ctrl`) | locked | - | - | - | pending, not built |

Lg, Ls, Ld, R_D and C_N are tuned on the extraction, so the schematic column is a reference and not a
design point (its gain peaks at 2.65 GHz). The schematic column carries the drawn sa, sb and sd of
`lna_core`, which the extraction does not: with them the tt supply current is 6.48 mA (11.70 mW), beside
6.46 mA (11.66 mW) on the extraction, so the diffusion-edge stress moves it by 0.3 % (`make idd-stress`
prints it alone). Over thirty samples at tt the supply current has a mean of 6.44 mA and sigma 0.113 mA
(1.8 %, `signoff run signoff/lna.toml`). Both stretch rows are met: NF is 2.90 dB at tt and at most 3.90 dB at every corner, and the
model's IIP3 is at least -7.51 dBm. The step cells, off, cost 0.11 to 0.19 dB of gain and 0.01 to
0.03 dB of NF against the figures before them (`doc/design-notes.md`, "Part of the step ahead of the
pair"). In the same sign-off run the replica loop crosses unity at 69 to
136 MHz and the sink bias's loop at 7.8 to 14.5 MHz. The transistors' own two-tone IIP3 (`make iip3-cross-check`, extracted core, tones at
2.44 and 2.46 GHz, -45 dBm each) is -3.58 dBm at tt and -7.06 dBm at ss_cold, beside the model's -3.49
and -7.51 dBm. At -55 dBm a tone the record is not settled; there the low-gain mode
(`make iip3-cross-check IIP3_STEP=1`) stands +0.72 dB (tt) and +1.17 dB (ss_cold) above high gain,
short of the 3 dB above the high-gain figure that the project asks of the pair's own linearity
(`pair_linearity` in `signoff/pending`). The crossed-corner record
(`make crossed-corners`, `doc/runs/crossed-corners.md`) is of the design before the modes and was not
run again here; a design run of `ac` at those corners puts the step at 9.6 to 14.3 dB with the first
step cell (design notes, "The gain step's switch"). The datasheet,
`doc/datasheet.md`, gives every row with its minimum, typical and maximum, the absolute maximum ratings
and the main curves.

The drawn core, judged alone by `signoff run signoff/lna_core.toml` (SIGNOFF PASS):

| figure | value |
|---|---|
| area of `lna_core` (bounding box) | 2724 um^2 |
| DRC in Magic (full rules) and in the kit's KLayout deck | no errors |
| LVS in netgen, and in the kit's KLayout deck (`make lvs-klayout`) | match |
| common centroid | pair groups A B B A / B A A B, replica halves at the centroid, C_N+ and C_N- each in two halves in a cross-placed quad with mirrored cross wires |
| diffusion edges | a dummy finger at each end of every pair group, five at each end of every replica half, so that pair and replica see the same average edge |
| gate path and source path resistance, drawn at 27 C (`make layout`) | 2.39 ohm and 0.77 ohm a side, with the layers' temperature coefficients in `spice/lna.spice` |
| gate wiring to substrate, extracted (`signoff extract signoff/lna_core.toml lna_core`) | 19.5 fF (GP) and 19.7 fF (GN) |
| neutralization residual of the pair alone (`core_neut`), four corners, ten samples | -17.6 to 17.5 % |
| the layout fault (one C_N cross wire drawn unmirrored, onto its own row's half) | caught by LVS |

![lna_core, drawn layout](doc/lna_core_layout.png)

The last line of `signoff run signoff/lna.toml` is SIGNOFF OPEN: every binding row, both stretch rows
and the project's rows are met on the extracted core at every corner and sample, the three planted
circuit faults are caught (a start-up device wired to the wrong gate line fails `startup_current`, and
`en_restart` when EN rises after the ramp; follower sinks at a quarter of their width fail `iip3`; and
the V_GS/R branch's feed gated from its own mirror line, which leaves the branch dead, fails
`sink_startup` at ss_cold), and the seven rows of the control logic `lna_ctrl`, which is not built
yet, are pending. `signoff/pending`, which CI prints, lists them, the logic block itself and its
fault, the pair's low-gain linearity (`pair_linearity`, unmet), and the parts not built yet: the balun
model and the layouts of the seven undrawn cells. signoff's table words every row "met on the schematic", as it does whenever one block of a run is
simulated from its schematic; its notes name the seven undrawn cells and the kit inverters that drive
EN and STEP in the bench fixture, and not `lna_core`. Only SIGNOFF
PASS is signed off.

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
| `make ac`, `make sp`, `make noise`, `make tran`, `make startup`, `make idd`, `make loop`, `make sinkloop`, `make neut`, `make off`, `make turnon`, `make gainchange`, `make model` | one bench at tt, each named after its bench |
| `make idd-stress` | the settled supply current at tt on the core's schematic, which carries the drawn diffusion-edge stress |
| `make blocker` | the device voltages under a 1.9 GHz blocker at ff_cold (`BLOCKER_DBM`, -15.0 dBm available by default; a list with commas sweeps it; `BLOCKER_AT="--at step=1"` or `"--at en=0"` for the other modes) |
| `make model-bench` | builds the model's Verilator bench `build/model/lna_model_tb` |
| `make iip3-cross-check` | the two-tone IIP3 of the transistors at tt and ss_cold, recorded in `doc/runs/iip3-cross-check.md`; with `IIP3_STEP=1`, in the low-gain mode, in `doc/runs/iip3-low-gain.md` |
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
| RFOUT_P, RFOUT_N | output | follower outputs to the mixer, 0.69 V DC at tt (`make`, extracted) |
| EN | input | power-down when low, CMOS levels of VDD: with EN low the LNA draws no bias current and RFOUT rises to the followers' high level |
| STEP | input | gain step, CMOS levels of VDD: high gives the low-gain mode, 12 dB below the high-gain mode |

## Sources

| path | contents |
|---|---|
| `xschem/` | leaf cells `lna_core`, `lna_bias`, `lna_gbias`, `lna_match`, `lna_load`, `lna_buf`, `lna_step`, `lna_step_in`: a schematic and a symbol each |
| `layout/lna_core.tcl` | the Magic script that draws `lna_core` |
| `model/` | the complex-envelope model `lna_model.sv`, its Verilator bench, and the characteriser's deck `characterise.sp` |
| `spice/` | top level `lna.spice` with the lumped inductors (`ind_q10.spice`), the drawn gate and source path resistances R_g and R_s, the replica loop's probe and the wire loads outside the core |
| `benches/` | the bench fixture `lna_fixture.spice` (the LNA with its supply, source resistors, loads and the drivers of EN and STEP), the band (`band.spice`), the ngspice decks `ac`, `sp`, `noise`, `tran`, `startup`, `idd`, `loop`, `sinkloop`, `neut`, `off`, `turnon`, `gainchange`, `core_neut` and the design bench `blocker`, and their measurement code |
| `sweeps/` | decks of the design sweeps (`make review`), the low-gain check of the drain step (`gain_step`), the two-tone check and the datasheet's curves |
| `scripts/` | the model's characteriser, the results table, the datasheet's plots, the records of the longer runs, KLayout's LVS netlist writer and the layout picture's generator |
| `tests/` | `run.tcl` with known-answer cases in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the configurations `lna.toml` and `lna_core.toml`, their locked limits, the cell list and model bench they share (`lna.cells.toml`), `pending`, and in `signoff/sweeps/` the configurations of the design sweeps, the low-gain check, the two-tone check, the crossed corners and the datasheet's curves |
| `doc/datasheet.md` | the datasheet: pins, operating conditions, characteristics over the corners, curves, and how to use the SPICE view and the model |
| `doc/measurements.md` | how the measurement code and the characteriser are called and what they print |
| `doc/design_review.rst` | the design review: each finding, its fix and the run that covers it |
| `doc/design-notes.md` | design failures met on the way, with cause and fix |
| `doc/runs/` | recorded design runs |
