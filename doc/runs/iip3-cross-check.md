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
