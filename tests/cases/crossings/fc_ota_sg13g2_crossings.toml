# ----------------------------------------------------------------------------
# fc_ota_sg13g2_crossings.toml  corners past the specification's, for crossings
# ----------------------------------------------------------------------------

# not a sign-off configuration: run by hand with `signoff sim ... --corner NAME`
include = "signoff/fc_ota_sg13g2.toml"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_passives_bcs"
process = "ss"
vdd = 1.2
temp = 27
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_passives_wcs"
process = "ff"
vdd = 1.2
temp = 27
res = "wcs"
cap = "wcs"
hbt = "wcs"
