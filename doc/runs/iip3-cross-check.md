# Two-tone IIP3 on transistors

Written by make iip3-cross-check from signoff/sweeps/iip3.toml (the two_tone bench, the whole LNA on the extracted lna_core); do not edit.

## tt

| pin_dbm | fund_dbv | im3_dbv | iip3_dbm | vds_max_v |
|---|---|---|---|---|
| -55 | -43.3785 | -146.349 | -3.51461 | 1.4025 |
| -45 | -33.3797 | -116.165 | -3.60738 | 1.41933 |
| -40 | -28.3829 | -101.3 | -3.54162 | 1.43826 |
| -35 | -23.3933 | -86.3093 | -3.54197 | 1.47127 |
| -30 | -18.4268 | -71.0092 | -3.70882 | 1.52768 |
| -25 | -13.5442 | -54.9889 | -4.27764 | 1.61987 |
| -20 | -9.06589 | -37.5156 | -5.77515 | 1.75633 |

- views: Schematic of lna_match, lna_gbias, lna_load, lna_bias, lna_buf; lna_core extracted
- iip3_dbm, at the lowest level: -3.51461 dBm
- pair V_DS peak over all levels: 1.75633 V (at most 1.95 V)
- IM3 slope from the level before, dB per dB (3 where the cubic term rules): m45 3.0184, m40 2.97306, m35 2.99814, m30 3.06002, m25 3.20406, m20 3.49466
- supply current at the operating point: 6.39971 mA

signoff sim exit status at tt: 0; record check: 0

## ss_cold

| pin_dbm | fund_dbv | im3_dbv | iip3_dbm | vds_max_v |
|---|---|---|---|---|
| -55 | -43.0559 | -137.644 | -7.70583 | 1.33917 |
| -45 | -33.0591 | -107.899 | -7.57986 | 1.35638 |
| -40 | -28.0671 | -92.8966 | -7.58522 | 1.37555 |
| -35 | -23.0931 | -77.2291 | -7.93198 | 1.40838 |
| -30 | -18.1799 | -62.0024 | -8.08873 | 1.46261 |
| -25 | -13.5289 | -45.2626 | -9.13316 | 1.54538 |
| -20 | -10.0204 | -30.2959 | -9.86225 | 1.64962 |

- views: Schematic of lna_match, lna_gbias, lna_load, lna_bias, lna_buf; lna_core extracted
- iip3_dbm, at the lowest level: -7.70583 dBm
- pair V_DS peak over all levels: 1.64962 V (at most 1.95 V)
- IM3 slope from the level before, dB per dB (3 where the cubic term rules): m45 2.97446, m40 3.00047, m35 3.13349, m30 3.04534, m25 3.34796, m20 2.99334
- supply current at the operating point: 4.30216 mA

signoff sim exit status at ss_cold: 0; record check: 0
