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
