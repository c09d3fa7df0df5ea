# ----------------------------------------------------------------------------
# fc_ota_sky130_crossings.toml  corners past the specification's, for crossings
# ----------------------------------------------------------------------------

# not a sign-off configuration: run by hand with `signoff sim ... --corner NAME`
include = "signoff/fc_ota_sky130.toml"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.8
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ss_rc_low"
process = "ss"
vdd = 1.8
temp = 27
res = "low"
cap = "low"

[[corner]]
name = "ff_rc_high"
process = "ff"
vdd = 1.8
temp = 27
res = "high"
cap = "high"
