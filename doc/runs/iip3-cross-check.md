# Two-tone IIP3 on transistors

Written by make iip3-cross-check from signoff/sweeps/iip3.toml (the two_tone bench, the whole LNA on the extracted lna_core); do not edit.

## tt

| pin_dbm | fund_dbv | im3_dbv | iip3_dbm | vds_max_v |
|---|---|---|---|---|
| -55 | -42.7665 | -144.927 | -3.91953 | 1.40329 |
| -45 | -32.7679 | -114.771 | -3.9985 | 1.42142 |
| -40 | -27.7715 | -99.8882 | -3.94164 | 1.44179 |
| -35 | -22.783 | -84.8912 | -3.94589 | 1.47725 |
| -30 | -17.8205 | -69.5711 | -4.12467 | 1.53764 |
| -25 | -12.953 | -53.4547 | -4.74913 | 1.63548 |
| -20 | -8.55237 | -35.9298 | -6.3113 | 1.77766 |

- views: Schematic of lna_match, lna_gbias, lna_load, lna_bias, lna_buf; lna_core extracted
- iip3_dbm, at the lowest level: -3.91953 dBm
- pair V_DS peak over all levels: 1.77766 V (at most 1.95 V)
- IM3 slope from the level before, dB per dB (3 where the cubic term rules): m45 3.01561, m40 2.97656, m35 2.99939, m30 3.06402, m25 3.22327, m20 3.50499
- supply current at the operating point: 6.45818 mA

signoff sim exit status at tt: 0; record check: 0

## ss_cold

| pin_dbm | fund_dbv | im3_dbv | iip3_dbm | vds_max_v |
|---|---|---|---|---|
| -55 | -42.1828 | -137.277 | -7.45277 | 1.34088 |
| -45 | -32.1859 | -107.696 | -7.24498 | 1.35988 |
| -40 | -27.194 | -92.4752 | -7.35942 | 1.381 |
| -35 | -22.2203 | -77.0177 | -7.60128 | 1.41699 |
| -30 | -17.3039 | -62.1101 | -7.59687 | 1.47582 |
| -25 | -12.6163 | -45.699 | -8.45863 | 1.5633 |
| -20 | -8.99172 | -29.831 | -9.58034 | 1.6696 |

- views: Schematic of lna_match, lna_gbias, lna_load, lna_bias, lna_buf; lna_core extracted
- iip3_dbm, at the lowest level: -7.45277 dBm
- pair V_DS peak over all levels: 1.6696 V (at most 1.95 V)
- IM3 slope from the level before, dB per dB (3 where the cubic term rules): m45 2.95811, m40 3.04417, m35 3.0915, m30 2.98151, m25 3.28222, m20 3.17359
- supply current at the operating point: 4.55424 mA

signoff sim exit status at ss_cold: 0; record check: 0
