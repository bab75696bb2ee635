# Two-tone IIP3 on the extracted core

## tt

| pin_dbm | fund_dbv | im3_dbv | iip3_dbm | vds_max_v |
|---|---|---|---|---|
| -35 | -33.0 | -98.2 | -2.4 | 1.40 |
| -30 | -28.05 | n/a | -2.48 | 1.41 |
