# Two-tone IIP3 on transistors, low-gain mode

Written by make iip3-cross-check IIP3_STEP=1 from signoff/sweeps/iip3.toml (the two_tone bench with STEP at 1, the whole LNA on the extracted lna_core); do not edit.
