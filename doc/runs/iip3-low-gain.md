# Two-tone IIP3 on transistors, low-gain mode

Written by make iip3-cross-check IIP3_STEP=1 from signoff/sweeps/iip3.toml (the two_tone bench with STEP at 1, the whole LNA on the extracted lna_core); do not edit.

## tt

| pin_dbm | fund_dbv | im3_dbv | iip3_dbm | vds_max_v |
|---|---|---|---|---|
| -55 | -55.32 | -162.139 | -1.5907 | 1.39878 |
| -45 | -45.3192 | -144.267 | 4.47407 | 1.4033 |
| -40 | -40.3186 | -137.122 | 8.40174 | 1.40829 |
| -35 | -35.3179 | -130.773 | 12.7273 | 1.41677 |
| -30 | -30.3174 | -113.133 | 11.408 | 1.43058 |
| -25 | -25.3179 | -95.1313 | 9.90669 | 1.45109 |
| -20 | -20.3139 | -84.3533 | 12.0197 | 1.47642 |

- views: Schematic of sky130_fd_sc_hd__inv_2, lna_step_in, lna_match, lna_gbias, lna_load and 3 more; lna_core extracted
- iip3_dbm, at the lowest level: -1.5907 dBm
- pair V_DS peak over all levels: 1.47642 V (at most 1.95 V)
- IM3 slope from the level before, dB per dB (3 where the cubic term rules): m45 1.78716, m40 1.42899, m35 1.2699, m30 3.52792, m25 3.60035, m20 2.1556
- supply current at the operating point: 6.47786 mA

signoff sim exit status at tt: 0; record check: 0

## ss_cold

| pin_dbm | fund_dbv | im3_dbv | iip3_dbm | vds_max_v |
|---|---|---|---|---|
| -55 | -54.4968 | -152.5 | -5.99816 | 1.33543 |
| -45 | -44.4963 | -133.914 | -0.291047 | 1.34015 |
| -40 | -39.4952 | -125.949 | 3.22706 | 1.34528 |
| -35 | -34.4918 | -106.831 | 1.16956 | 1.35372 |
| -30 | -29.4802 | -94.1972 | 2.35848 | 1.36672 |
| -25 | -24.4394 | -77.6464 | 1.60351 | 1.38375 |
| -20 | -19.2458 | -59.0159 | -0.114952 | 1.40364 |

- views: Schematic of sky130_fd_sc_hd__inv_2, lna_step_in, lna_match, lna_gbias, lna_load and 3 more; lna_core extracted
- iip3_dbm, at the lowest level: -5.99816 dBm
- pair V_DS peak over all levels: 1.40364 V (at most 1.95 V)
- IM3 slope from the level before, dB per dB (3 where the cubic term rules): m45 1.85858, m40 1.59295, m35 3.82361, m30 2.52677, m25 3.31016, m20 3.7261
- supply current at the operating point: 4.56951 mA

signoff sim exit status at ss_cold: 0; record check: 0
