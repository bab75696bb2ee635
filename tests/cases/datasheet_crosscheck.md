# Two-tone IIP3 on the extracted core

Two tones at 2.44 and 2.46 GHz; the tables below are per corner.

## tt

The lowest level is the figure.

| pin_dbm | fund_dbv | im3_dbv | iip3_dbm | vds_max_v |
|---|---|---|---|---|
| -25 | -23.1 | -68.0 | -2.55 | 1.42 |
| -35 | -33.0 | -98.2 | -2.4 | 1.40 |
| -30 | -28.05 | -83.1 | -2.48 | 1.41 |

## ss_cold

| pin_dbm | fund_dbv | im3_dbv | iip3_dbm | vds_max_v |
|:---|---:|---:|---:|---:|
| -35 | -33.5 | -99.9 | -1.8 | 1.30 |
| -30 | -28.5 | -84.9 | -1.8 | 1.31 |

## Notes

| pin_dbm | other |
|---|---|
| 1 | 2 |
