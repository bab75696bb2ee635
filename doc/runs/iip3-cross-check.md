# Two-tone IIP3 on transistors, high-gain mode

Written by make iip3-cross-check IIP3_STEP=0 from signoff/sweeps/iip3.toml (the two_tone bench with STEP at 0, the whole LNA on the extracted lna_core); do not edit.
