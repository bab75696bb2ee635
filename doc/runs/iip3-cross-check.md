# Two-tone IIP3 on transistors

Written by make iip3-cross-check from sweeps/iip3.toml (the two_tone bench, the whole LNA on the extracted lna_core); do not edit.

## tt

| pin_dbm | fund_dbv | im3_dbv | iip3_dbm | vds_max_v |
|---|---|---|---|---|
| -55 | -42.9446 | -146.635 | -3.15486 | 1.37573 |
| -45 | -32.945 | -116.615 | -3.16502 | 1.39337 |
| -40 | -27.9469 | -101.342 | -3.30221 | 1.41323 |
| -35 | -22.9572 | -86.426 | -3.26563 | 1.44793 |
| -30 | -17.9891 | -71.2818 | -3.35363 | 1.50748 |
| -25 | -13.0988 | -55.2269 | -3.93599 | 1.60505 |
| -20 | -8.58578 | -37.607 | -5.4894 | 1.75006 |

- views: Schematic of lna_match, lna_gbias, lna_load, lna_bias, lna_buf; lna_core extracted
- iip3_dbm, at the lowest level: -3.15486 dBm
- pair V_DS peak over all levels: 1.75006 V (at most 1.95 V)
- IM3 slope from the level before, dB per dB (3 where the cubic term rules): m45 3.002, m40 3.05451, m35 2.9832, m30 3.02883, m25 3.21099, m20 3.52398
- supply current at the operating point: 6.9063 mA

signoff sim exit status at tt: 0; record check: 0

## ss_cold

| pin_dbm | fund_dbv | im3_dbv | iip3_dbm | vds_max_v |
|---|---|---|---|---|
| -55 | -42.6032 | -138.159 | -7.22208 | 1.32082 |
| -45 | -32.6037 | -108.129 | -7.23725 | 1.33887 |
| -40 | -27.611 | -92.3829 | -7.61405 | 1.35906 |
| -35 | -22.6362 | -77.3453 | -7.64542 | 1.39386 |
| -30 | -17.7167 | -62.2838 | -7.7164 | 1.45149 |
| -25 | -13.038 | -45.4441 | -8.79698 | 1.53986 |
| -20 | -9.48184 | -29.9412 | -9.77034 | 1.65636 |

- views: Schematic of lna_match, lna_gbias, lna_load, lna_bias, lna_buf; lna_core extracted
- iip3_dbm, at the lowest level: -7.22208 dBm
- pair V_DS peak over all levels: 1.65636 V (at most 1.95 V)
- IM3 slope from the level before, dB per dB (3 where the cubic term rules): m45 3.00298, m40 3.14922, m35 3.00752, m30 3.01229, m25 3.36795, m20 3.10059
- supply current at the operating point: 4.63795 mA

signoff sim exit status at ss_cold: 0; record check: 0
