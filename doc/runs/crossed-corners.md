# Crossed corners

Written by `make crossed-corners` on the extracted core (the whole LNA around lna_core as extracted from its layout, capacitance only); do not edit.

Run of 2026-12-20 17:51 UTC on the work tree at `300f92e-dirty`: the shortest bench of each block at the crossings of the specification's ranges that the locked corners leave out, each value nominal (no mismatch samples). The values come from each run's spec/values.csv, the rows and limits from its report.json. A cell reads value and met, or MISSED.

## signoff/sweeps/crossed.toml

`signoff run signoff/sweeps/crossed.toml` exited 0 after 291 s.
Its first line: `signoff 1.6c: crossed (models, sky130); logs in build/signoff/crossed`
Its folder: build/signoff/crossed.

Each row's worst value, the least margin to its limit:

| row | limit | unit | worst | where | status |
|---|---|---|---|---|---|
| gain | at least 11 | dB | 17.52474 | ss_hot_rc_low | met |
| nf | at most 4.5 | dB | 3.68313761 | ss_hot_rc_low | met |
| s11 | at most -8 | dB | -11.62143188 | ss_cold_hv | met |
| mu | at least 1 |  | 1.4339447332 | ff_hot_rc_high | met |
| mu_cm | at least 1 |  | 1.4629798429 | ff_hot_rc_high | met |
| s12 | at most -25 | dB | -47.12033538 | ss_cold_hv | met |
| iip3 | at least -12 | dBm | -7.8562 | ss_cold_hv | met |
| startup_time | at most 10 | us | 1.41123 | ss_cold_rc_low tramp=1u | met |
| startup_current | at least 1 | mA | 5.0681 | ss_cold_hv tramp=1u | met |
| model_gain | at most 0.5 | dB | 0.0102 | ss_cold_hv | met |

Every value, by corner:

| row | limit | unit | ss_cold_hv | ff_hot_lv | sf_tt | fs_tt | ss_cold_rc_low | ss_hot_rc_low | ff_cold_rc_high | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|---|---|
| gain | at least 11 | dB | 21.94611 met | 17.57056 met | 19.83192 met | 19.31663 met | 17.53548 met | 17.52474 met | 21.90392 met | 21.45787 met |
| nf | at most 4.5 | dB | 2.5118162208 met | 3.5473761838 met | 3.0139722548 met | 3.1085376123 met | 2.4894743548 met | 3.68313761 met | 2.3110551093 met | 3.613898852 met |
| s11 | at most -8 | dB | -11.62143188 met | -18.77430227 met | -15.47737503 met | -15.81390452 met | -15.87361437 met | -15.99527495 met | -13.23030601 met | -13.77253362 met |
| mu | at least 1 |  | 1.4366945931 met | 1.5030705106 met | 1.476079529 met | 1.4505554802 met | 1.4941184461 met | 1.4542945441 met | 1.477853935 met | 1.4339447332 met |
| mu_cm | at least 1 |  | 1.4649628055 met | 1.5381297879 met | 1.5059390687 met | 1.4811992388 met | 1.5268854435 met | 1.4856763195 met | 1.5101283914 met | 1.4629798429 met |
| s12 | at most -25 | dB | -47.12033538 met | -49.33044927 met | -52.91811256 met | -53.14076631 met | -52.6085773 met | -51.63649703 met | -49.67702372 met | -48.93834352 met |
| iip3 | at least -12 | dBm | -7.8562 met | 0.1613 met | -2.9595 met | -3.4068 met | -1.7325 met | -0.9269 met | -7.851 met | -5.1258 met |
| startup_time tramp=1u | at most 10 | us | 0.657906 met | 0.926262 met | 0.82213 met | 0.692785 met | 1.41123 met | 1.07632 met | 0.656072 met | 0.645112 met |
| startup_time tramp=100u | at most 10 | us | 0.0 met | 0.0 met | 0.0 met | 0.0 met | 0.0 met | 0.0 met | 0.0 met | 0.0 met |
| startup_current tramp=1u | at least 1 | mA | 5.0681 met | 8.01616 met | 6.48718 met | 6.3209 met | 5.88285 met | 7.92084 met | 5.18538 met | 6.7881 met |
| startup_current tramp=100u | at least 1 | mA | 5.0681 met | 8.01616 met | 6.48718 met | 6.3209 met | 5.88285 met | 7.92084 met | 5.18538 met | 6.7881 met |
| model_gain | at most 0.5 | dB | 0.0102 met | 0.0021 met | 0.0057 met | 0.0035 met | 0.0048 met | 0.0045 met | 0.0077 met | 0.0044 met |

- netlists, as values.csv names them: schematic (a bench holds cells with no layout, which signoff's notes below name)
- the run read build/layout/lna_core.gds (sha256 0dcc3aa1ebd4...) and extracted lna_core from it
- signoff's note: lna_match, lna_gbias, lna_load, lna_bias, lna_buf: simulated from the SPICE netlist, with no layout extracted
- signoff's note: lna_bias, lna_gbias, lna_match, lna_load, lna_buf: simulated from the SPICE netlist, with no layout extracted
- signoff's note: the project's own commands, whose figures are taken as printed: model

signoff's verdict line: `SIGNOFF PASS crossed: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults`

## signoff/sweeps/crossed_core.toml

`signoff run signoff/sweeps/crossed_core.toml` exited 0 after 11 s.
Its first line: `signoff 1.6c: crossed_core (models, sky130); logs in build/signoff/crossed_core`
Its folder: build/signoff/crossed_core.

Each row's worst value, the least margin to its limit:

| row | limit | unit | worst | where | status |
|---|---|---|---|---|---|
| core_neut_residual | at least -25, at most 25 | % | -17.8351 | ss_cold_hv | met |

Every value, by corner:

| row | limit | unit | ss_cold_hv | ff_hot_lv | sf_tt | fs_tt | ss_cold_rc_low | ss_hot_rc_low | ff_cold_rc_high | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|---|---|
| core_neut_residual | at least -25, at most 25 | % | -17.8351 met | 16.9545 met | 0.688154 met | 0.688421 met | 11.8357 met | 11.7062 met | -10.8324 met | -10.9925 met |

- netlists, as values.csv names them: configured (the netlists that the configuration names)
- the run read build/layout/lna_core.gds (sha256 0dcc3aa1ebd4...) and extracted lna_core from it

signoff's verdict line: `SIGNOFF PASS crossed_core: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults`

## Verdict

crossed-corners: PASS, 104 of 104 values met at the crossed corners
