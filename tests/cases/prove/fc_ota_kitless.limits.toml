# Limits of the prove tests without a kit line.
kind = "analog"

[[spec]]
name = "dc_gain"
figure = "ac.dc_gain_db"
min = 66
unit = "dB"
