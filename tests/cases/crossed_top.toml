# A crossed-corner configuration whose corners stand in the file that it includes
include = ["tests/cases/crossed_corners.toml"]
kind = "models"
kit = "sky130"
name = "crossed_top"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 11
unit = "dB"
about = "voltage gain"
