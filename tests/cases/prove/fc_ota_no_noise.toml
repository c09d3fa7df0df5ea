# Configuration of the prove tests: the SKY130 limits without the noise testbench.
include = "signoff/fc_ota_sky130.limits.toml"

[[bench]]
name = "ac"
deck = "benches/ac.sp"
cell = "fc_ota"

[[bench]]
name = "swing"
deck = "benches/swing.sp"
cell = "fc_ota"
