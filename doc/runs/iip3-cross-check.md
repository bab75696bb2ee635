# Two-tone IIP3 on transistors, high-gain mode

Written by make iip3-cross-check IIP3_STEP=0 from signoff/sweeps/iip3.toml (the two_tone bench with STEP at 0, the whole LNA on the extracted lna_core); do not edit.

## tt

| pin_dbm | fund_dbv | im3_dbv | iip3_dbm | vds_max_v |
|---|---|---|---|---|
| -55 | -42.9119 | -148.289 | -2.31151 | 1.40492 |
| -45 | -32.9132 | -115.753 | -3.58027 | 1.42267 |
| -40 | -27.9167 | -100.497 | -3.70978 | 1.44262 |
| -35 | -22.928 | -85.333 | -3.79749 | 1.47731 |
| -30 | -17.9648 | -69.9763 | -3.99425 | 1.53631 |
| -25 | -13.0942 | -53.883 | -4.60558 | 1.63153 |
| -20 | -8.67166 | -36.364 | -6.15382 | 1.76927 |

- views: Schematic of sky130_fd_sc_hd__inv_2, lna_step_in, lna_match, lna_gbias, lna_load and 3 more; lna_core extracted
- iip3_dbm, at the lowest level: -2.31151 dBm
- pair V_DS peak over all levels: 1.76927 V (at most 1.95 V)
- IM3 slope from the level before, dB per dB (3 where the cubic term rules): m45 3.25364, m40 3.05118, m35 3.03279, m30 3.07135, m25 3.21866, m20 3.5038
- supply current at the operating point: 6.462 mA

signoff sim exit status at tt: 0; record check: 0

## ss_cold

| pin_dbm | fund_dbv | im3_dbv | iip3_dbm | vds_max_v |
|---|---|---|---|---|
| -55 | -42.4242 | -138.077 | -7.17367 | 1.3418 |
| -45 | -32.4271 | -108.309 | -7.05931 | 1.36015 |
| -40 | -27.435 | -93.0929 | -7.17107 | 1.38053 |
| -35 | -22.4603 | -77.6327 | -7.4138 | 1.41522 |
| -30 | -17.5405 | -62.7705 | -7.385 | 1.4718 |
| -25 | -12.8359 | -46.4696 | -8.18313 | 1.55534 |
| -20 | -9.15186 | -30.3151 | -9.41836 | 1.65542 |

- views: Schematic of sky130_fd_sc_hd__inv_2, lna_step_in, lna_match, lna_gbias, lna_load and 3 more; lna_core extracted
- iip3_dbm, at the lowest level: -7.17367 dBm
- pair V_DS peak over all levels: 1.65542 V (at most 1.95 V)
- IM3 slope from the level before, dB per dB (3 where the cubic term rules): m45 2.97685, m40 3.04323, m35 3.09203, m30 2.97244, m25 3.26017, m20 3.23089
- supply current at the operating point: 4.55624 mA

signoff sim exit status at ss_cold: 0; record check: 0
