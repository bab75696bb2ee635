# Two-tone IIP3 on transistors

Written by make iip3-cross-check from signoff/sweeps/iip3.toml (the two_tone bench, the whole LNA on the extracted lna_core); do not edit.
