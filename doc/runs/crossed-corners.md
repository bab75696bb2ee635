# Crossed corners

Written by `make crossed-corners` on the extracted core (the whole LNA around lna_core as extracted from its layout, capacitance only); do not edit.

Run of 2026-12-19 23:53 UTC on the work tree at `5502bf6`: the shortest bench of each block at the crossings of the specification's ranges that the locked corners leave out, each value nominal (no mismatch samples). A cell reads value and met, or MISSED.

## sweeps/crossed.toml

`signoff run sweeps/crossed.toml` exited 0 after 556 s; its folder is build/signoff/crossed.
Its first line: `signoff 1.6c: crossed (models, sky130); logs in build/signoff/crossed`

| row | limit | unit | ss_cold_hv | ff_hot_lv | sf_tt | fs_tt | ss_cold_rc_low | ss_hot_rc_low | ff_cold_rc_high | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|---|---|
| gain | at least 11 | dB | 22.16126 met | 17.95001 met | 20.10607 met | 19.73405 met | 17.90237 met | 17.99099 met | 22.01668 met | 21.70821 met |
| nf | at most 4.5 | dB | 2.3943873359 met | 3.3428463346 met | 2.8619013979 met | 2.931146451 met | 2.3638863536 met | 3.4588571013 met | 2.21077934 met | 3.4162512302 met |
| s11 | at most -8 | dB | -12.29147683 met | -19.52877169 met | -16.11254009 met | -16.5713521 met | -16.48053864 met | -16.62858483 met | -14.11459687 met | -14.50157689 met |
| mu | at least 1 |  | 1.450521862 met | 1.5141211134 met | 1.490920193 met | 1.4621489358 met | 1.5039275369 met | 1.4602854939 met | 1.4945799569 met | 1.4497281881 met |
| mu_cm | at least 1 |  | 1.4795346211 met | 1.5496566657 met | 1.519903523 met | 1.4944181214 met | 1.5373091285 met | 1.4940595317 met | 1.5262678848 met | 1.4786537616 met |
| s12 | at most -25 | dB | -48.08306497 met | -49.83884632 met | -53.35727056 met | -53.69429798 met | -53.29514171 met | -52.27090749 met | -50.77137622 met | -49.79871314 met |
| iip3 | at least -12 | dBm | -7.1528 met | 0.1924 met | -2.3866 met | -2.8736 met | -1.343 met | -1.5042 met | -7.1086 met | -4.5965 met |
| startup_time tramp=1u | at most 10 | us | 0.363444 met | 0.707965 met | 0.411021 met | 0.611253 met | 0.371318 met | 0.729568 met | 0.387825 met | 0.581139 met |
| startup_time tramp=100u | at most 10 | us | 0.0 met | 0.0 met | 0.0 met | 0.0 met | 0.0 met | 0.0 met | 0.0 met | 0.0 met |
| startup_current tramp=1u | at least 1 | mA | 5.46778 met | 8.64528 met | 6.99745 met | 6.82416 met | 6.35526 met | 8.5552 met | 5.59116 met | 7.30656 met |
| startup_current tramp=100u | at least 1 | mA | 5.46778 met | 8.64528 met | 6.99745 met | 6.82416 met | 6.35526 met | 8.5552 met | 5.59116 met | 7.30656 met |
| model_gain | at most 0.5 | dB | 0.0135 met | 0.0027 met | 0.0072 met | 0.0051 met | 0.0066 met | 0.0051 met | 0.0101 met | 0.007 met |

- ss_cold_hv: ss, 1.98 V, -40 C, res high, cap high
- ff_hot_lv: ff, 1.62 V, 85 C, res low, cap low
- sf_tt: sf, 1.8 V, 27 C
- fs_tt: fs, 1.8 V, 27 C
- ss_cold_rc_low: ss, 1.62 V, -40 C, res low, cap low
- ss_hot_rc_low: ss, 1.62 V, 85 C, res low, cap low
- ff_cold_rc_high: ff, 1.98 V, -40 C, res high, cap high
- ff_hot_rc_high: ff, 1.98 V, 85 C, res high, cap high
- netlists, as values.csv names them: schematic (a bench holds cells with no layout, which signoff's notes below name)
- the run read build/layout/lna_core.gds (sha256 b968c2992ad5...) and extracted lna_core from it
- signoff's note: lna_match, lna_gbias, lna_load, lna_bias, lna_buf: simulated from the SPICE netlist, with no layout extracted
- signoff's note: lna_bias, lna_gbias, lna_match, lna_load, lna_buf: simulated from the SPICE netlist, with no layout extracted
- signoff's note: the project's own commands, whose figures are taken as printed: model

signoff's verdict line: `SIGNOFF PASS crossed: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults`

## sweeps/crossed_core.toml

`signoff run sweeps/crossed_core.toml` exited 0 after 13 s; its folder is build/signoff/crossed_core.
Its first line: `signoff 1.6c: crossed_core (models, sky130); logs in build/signoff/crossed_core`

| row | limit | unit | ss_cold_hv | ff_hot_lv | sf_tt | fs_tt | ss_cold_rc_low | ss_hot_rc_low | ff_cold_rc_high | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|---|---|
| core_neut_residual | at least -25, at most 25 | % | -16.7716 met | 16.1654 met | 0.658836 met | 0.659104 met | 10.9713 met | 10.8399 met | -9.79841 met | -9.95784 met |

- ss_cold_hv: ss, 1.98 V, -40 C, res high, cap high
- ff_hot_lv: ff, 1.62 V, 85 C, res low, cap low
- sf_tt: sf, 1.8 V, 27 C
- fs_tt: fs, 1.8 V, 27 C
- ss_cold_rc_low: ss, 1.62 V, -40 C, res low, cap low
- ss_hot_rc_low: ss, 1.62 V, 85 C, res low, cap low
- ff_cold_rc_high: ff, 1.98 V, -40 C, res high, cap high
- ff_hot_rc_high: ff, 1.98 V, 85 C, res high, cap high
- netlists, as values.csv names them: configured (the netlists that the configuration names)
- the run read build/layout/lna_core.gds (sha256 b968c2992ad5...) and extracted lna_core from it

signoff's verdict line: `SIGNOFF PASS crossed_core: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults`

## Verdict

crossed-corners: PASS, 104 of 104 values met at the crossed corners
