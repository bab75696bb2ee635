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
                                 Ls+         Ls-      ind_q10
                                  |           |
                                 VSS         VSS

 DP - lna_buf - RFOUT_P -| 150 fF          DN - lna_buf - RFOUT_N -| 150 fF
 lna_bias -> DREP (replica MR in lna_core) -> follower -> VREP -> lna_gbias (R_B+-) -> GP, GN
 lna_bias -> NBIAS -> follower sinks
```

## Results

Every figure is from the transistor schematic, with the kit's models and no layout yet. The typical
column is from `make` (the benches at tt); the worst column is from `signoff run signoff/lna.toml`
(four corners, ten mismatch samples where the row asks for them). Both runs were made from this
revision of the sources.

| row | limit | tt | worst, where | status |
|---|---|---|---|---|
| gain (`ac.gain_db`) | at least 11 dB | 19.17 dB | 18.46 dB, ff_cold | met on the schematic |
| nf (`noise.nf_max_db`) | at most 4.5 dB | 2.96 dB | 4.01 dB, ss_hot | met on the schematic |
| s11 (`sp.s11_max_db`) | at most -8 dB | -22.8 dB | -16.2 dB, ss_hot | met on the schematic |
| mu (`sp.mu_min`) | above 1 | 1.37 | 1.30, ss_cold sample 10 | met on the schematic |
| mu_cm (`sp.mu_cm_min`) | above 1 | 1.40 | 1.33, ss_cold sample 10 | met on the schematic |
| s12 (`sp.s12_db`) | at most -25 dB | -58.4 dB | -49.3 dB, ss_cold sample 1 | met on the schematic |
| iip3 (`model.iip3_dbm`) | at least -12 dBm | - | - | open: the model is not built |
| power (`tran.power_mw`) | at most 13 mW at tt | 10.91 mW | - | met on the schematic |
| function_tt, function (`tran.gain_db`) | at least 11 dB | 19.13 dB | 18.43 dB, ff_cold | met on the schematic |
| startup_time (`startup.settle_us`) | at most 10 us | 0.36 us | 0.60 us, ss_cold, 1 us ramp | met on the schematic |
| startup_current (`startup.idd_ma`) | at least 1 mA | 6.04 mA | 4.07 mA, ss_cold | met on the schematic |
| model_gain (`model.gain_err_db`) | at most 0.5 dB | - | - | open: the model is not built |
| nf_stretch (stretch) | at most 3.0 dB at tt | 2.96 dB | - | met on the schematic |
| iip3_stretch (stretch) | at least -8 dBm | - | - | not measured |
| neut_residual (the project's row) | within 25 % | 2.3 % | 19.7 %, ff_cold sample 5 | met on the schematic |

The last line of `signoff run` is SIGNOFF OPEN: every binding row that has a bench is met on the
schematic, and what is not built yet (the model, the drawn and extracted core, the layout and model
faults, the datasheet) is listed in `signoff/pending`, which CI prints. Only SIGNOFF PASS is signed off,
and no release is cut while a pending row stands.

## Using it

You need the SKY130 kit under `$PDK_ROOT`, ngspice, xschem, Tcl with tcllib, GNU make, and `signoff`,
the sign-off command of this machine, which judges every row of the specification. `.ci/run` installs
the packages that are missing and checks the rest.

```
make          # netlists, then every bench at the typical corner and a results table
make test     # the project's tests, then signoff run on each configuration in signoff/
```

Other targets run one bench at tt (`make gain`, `make sp`, `make noise`, `make tran`, `make startup`,
`make neut`) or the design sweeps (`make review`, recorded in `doc/runs/review-tt.md`).

| port | direction | description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground and substrate |
| RFIN_P, RFIN_N | input | differential RF input, 100 ohm, blocked on chip |
| RFOUT_P, RFOUT_N | output | follower outputs to the mixer, about 0.56 V DC at tt |

## Sources

| path | contents |
|---|---|
| `xschem/` | leaf cells: `lna_core`, `lna_bias`, `lna_gbias`, `lna_match`, `lna_load`, `lna_buf` |
| `spice/` | top level `lna.spice` with the lumped inductors (`ind_q10.spice`), R_g and wire-load estimates |
| `benches/` | ngspice decks `ac`, `sp`, `noise`, `tran`, `startup`, `neut`, and the measurement code `rfmeas.ctl` |
| `sweeps/` | design sweeps of the review, run by `make review` |
| `tests/` | `run.tcl` with known-answer cases in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the configuration `lna.toml`, the locked limits `lna.limits.toml`, and `pending` |
| `doc/design_review.rst` | the design review: each finding, its fix and the run that covers it |
| `doc/design-notes.md` | design failures met on the way, with cause and fix |
