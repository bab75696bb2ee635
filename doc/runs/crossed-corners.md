# Crossed corners

Written by `make crossed-corners` on the extracted core (the whole LNA around lna_core as extracted from its layout, capacitance only); do not edit.

Run of 2026-12-20 21:01 UTC on the work tree at `bade92f-dirty`: the shortest bench of each block at the crossings of the specification's ranges that the locked corners leave out, each value nominal (no mismatch samples). The values come from each run's spec/values.csv, the rows and limits from its report.json. A cell reads value and met, or MISSED.

## signoff/sweeps/crossed.toml

`signoff run signoff/sweeps/crossed.toml` exited 0 after 553 s.
Its first line: `signoff 1.6c: crossed (models, sky130); logs in build/signoff/crossed`
Its folder: build/signoff/crossed.

Each row's worst value, the least margin to its limit:

| row | limit | unit | worst | where | status |
|---|---|---|---|---|---|
| gain | at least 11 | dB | 17.90301 | ff_hot_lv | met |
| nf | at most 4.5 | dB | 3.5184978849 | ss_hot_rc_low | met |
| s11 | at most -8 | dB | -10.49362824 | ss_cold_hv | met |
| mu | at least 1 |  | 1.4149186428 | ff_hot_rc_high | met |
| mu_cm | at least 1 |  | 1.4448670617 | ff_hot_rc_high | met |
| s12 | at most -25 | dB | -47.15133989 | ss_cold_hv | met |
| iip3 | at least -12 | dBm | -7.7258 | ff_cold_rc_high | met |
| startup_time | at most 10 | us | 1.1373 | ss_cold_rc_low tramp=1u | met |
| startup_current | at least 1 | mA | 5.31914 | ss_cold_hv tramp=1u | met |
| model_gain | at most 0.5 | dB | 0.0154 | ss_cold_hv | met |

Every value, by corner:

| row | limit | unit | ss_cold_hv | ff_hot_lv | sf_tt | fs_tt | ss_cold_rc_low | ss_hot_rc_low | ff_cold_rc_high | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|---|---|
| gain | at least 11 | dB | 22.72048 met | 17.90301 met | 20.34647 met | 19.83906 met | 17.93392 met | 17.90881 met | 22.65677 met | 22.21073 met |
| nf | at most 4.5 | dB | 2.3117187824 met | 3.415547738 met | 2.8431674739 met | 2.9158477573 met | 2.3369742775 met | 3.5184978849 met | 2.143202263 met | 3.3851226779 met |
| s11 | at most -8 | dB | -10.49362824 met | -20.56848258 met | -15.47773543 met | -15.74391477 met | -16.53165158 met | -16.63091385 met | -12.29030456 met | -13.05529147 met |
| mu | at least 1 |  | 1.4776998384 met | 1.4839956873 met | 1.476723006 met | 1.4626780871 met | 1.5325026925 met | 1.4471163582 met | 1.5118280022 met | 1.4149186428 met |
| mu_cm | at least 1 |  | 1.5101332317 met | 1.5199307977 met | 1.5088691635 met | 1.4956523356 met | 1.5690470969 met | 1.4796259582 met | 1.5488560716 met | 1.4448670617 met |
| s12 | at most -25 | dB | -47.15133989 met | -49.15444463 met | -53.81950495 met | -54.1642153 met | -53.08453416 met | -51.70973498 met | -50.09167486 met | -49.02652333 met |
| iip3 | at least -12 | dBm | -7.381 met | -0.6314 met | -3.4965 met | -3.5903 met | -1.2783 met | -1.5364 met | -7.7258 met | -6.411 met |
| startup_time tramp=1u | at most 10 | us | 0.609887 met | 0.700543 met | 0.802817 met | 0.611386 met | 1.1373 met | 1.04451 met | 0.614762 met | 0.675715 met |
| startup_time tramp=100u | at most 10 | us | 0.0 met | 0.0 met | 0.0 met | 0.0 met | 0.0 met | 0.0 met | 0.0 met | 0.0 met |
| startup_current tramp=1u | at least 1 | mA | 5.31914 met | 7.8757 met | 6.50312 met | 6.42427 met | 6.19963 met | 7.86032 met | 5.35563 met | 6.68227 met |
| startup_current tramp=100u | at least 1 | mA | 5.31914 met | 7.8757 met | 6.50312 met | 6.42427 met | 6.19963 met | 7.86032 met | 5.35563 met | 6.68227 met |
| model_gain | at most 0.5 | dB | 0.0154 met | 0.001 met | 0.0061 met | 0.0041 met | 0.0043 met | 0.004 met | 0.0103 met | 0.0072 met |

- netlists, as values.csv names them: schematic (a bench holds cells with no layout, which signoff's notes below name)
- the run read build/layout/lna_core.gds (sha256 5366c020e803...) and extracted lna_core from it
- signoff's note: lna_match, lna_gbias, lna_load, lna_bias, lna_buf: simulated from the SPICE netlist, with no layout extracted
- signoff's note: lna_bias, lna_gbias, lna_match, lna_load, lna_buf: simulated from the SPICE netlist, with no layout extracted
- signoff's note: the project's own commands, whose figures are taken as printed: model

signoff's verdict line: `SIGNOFF PASS crossed: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults`

## signoff/sweeps/crossed_core.toml

`signoff run signoff/sweeps/crossed_core.toml` exited 0 after 14 s.
Its first line: `signoff 1.6c: crossed_core (models, sky130); logs in build/signoff/crossed_core`
Its folder: build/signoff/crossed_core.

Each row's worst value, the least margin to its limit:

| row | limit | unit | worst | where | status |
|---|---|---|---|---|---|
| core_neut_residual | at least -25, at most 25 | % | -17.3537 | ss_cold_hv | met |

Every value, by corner:

| row | limit | unit | ss_cold_hv | ff_hot_lv | sf_tt | fs_tt | ss_cold_rc_low | ss_hot_rc_low | ff_cold_rc_high | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|---|---|
| core_neut_residual | at least -25, at most 25 | % | -17.3537 met | 17.3022 met | 1.0992 met | 1.09947 met | 12.2049 met | 12.0759 met | -10.3796 met | -10.5391 met |

- netlists, as values.csv names them: configured (the netlists that the configuration names)
- the run read build/layout/lna_core.gds (sha256 5366c020e803...) and extracted lna_core from it

signoff's verdict line: `SIGNOFF PASS crossed_core: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults`

## Verdict

crossed-corners: PASS, 104 of 104 values met at the crossed corners
