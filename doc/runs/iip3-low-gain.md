# Two-tone IIP3 on transistors, low-gain mode

Written by make iip3-cross-check IIP3_STEP=1 from signoff/sweeps/iip3.toml (the two_tone bench with STEP at 1, the whole LNA on the extracted lna_core); do not edit.

## tt

| pin_dbm | fund_dbv | im3_dbv | iip3_dbm | vds_max_v |
|---|---|---|---|---|
| -55 | -55.3532 | -162.246 | -1.55357 | 1.39877 |
| -45 | -45.3525 | -144.703 | 4.67519 | 1.40327 |
| -40 | -40.3519 | -137.663 | 8.6553 | 1.40825 |
| -35 | -35.351 | -131.707 | 13.1781 | 1.4167 |
| -30 | -30.3499 | -113.242 | 11.4462 | 1.43047 |
| -25 | -25.3509 | -95.1962 | 9.92263 | 1.45094 |
| -20 | -20.3472 | -84.4208 | 12.0368 | 1.47615 |

- views: Schematic of sky130_fd_sc_hd__inv_2, lna_step_in, lna_match, lna_gbias, lna_load and 3 more; lna_core extracted
- iip3_dbm, at the lowest level: -1.55357 dBm
- pair V_DS peak over all levels: 1.47615 V (at most 1.95 V)
- IM3 slope from the level before, dB per dB (3 where the cubic term rules): m45 1.75431, m40 1.4081, m35 1.19115, m30 3.69294, m25 3.60916, m20 2.15507
- supply current at the operating point: 6.462 mA

signoff sim exit status at tt: 0; record check: 0

## ss_cold

| pin_dbm | fund_dbv | im3_dbv | iip3_dbm | vds_max_v |
|---|---|---|---|---|
| -55 | -54.5381 | -152.522 | -6.00802 | 1.33542 |
| -45 | -44.5378 | -134.227 | -0.155257 | 1.34012 |
| -40 | -39.5366 | -127.299 | 3.88095 | 1.34522 |
| -35 | -34.5324 | -106.729 | 1.09818 | 1.35364 |
| -30 | -29.5223 | -94.2402 | 2.35898 | 1.36659 |
| -25 | -24.4805 | -77.8015 | 1.66051 | 1.38361 |
| -20 | -19.2895 | -59.18 | -0.0547405 | 1.4034 |

- views: Schematic of sky130_fd_sc_hd__inv_2, lna_step_in, lna_match, lna_gbias, lna_load and 3 more; lna_core extracted
- iip3_dbm, at the lowest level: -6.00802 dBm
- pair V_DS peak over all levels: 1.4034 V (at most 1.95 V)
- IM3 slope from the level before, dB per dB (3 where the cubic term rules): m45 1.82947, m40 1.38569, m35 4.11405, m30 2.49776, m25 3.28773, m20 3.72429
- supply current at the operating point: 4.55624 mA

signoff sim exit status at ss_cold: 0; record check: 0
