# Limits of the prove tests on the made-up kit nokit.
kind = "analog"
kit = "nokit"

[[spec]]
name = "dc_gain"
figure = "ac.dc_gain_db"
min = 66
unit = "dB"
