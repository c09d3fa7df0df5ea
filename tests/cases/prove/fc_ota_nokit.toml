# Configuration of the prove tests whose limits file names the made-up kit nokit.
include = "tests/cases/prove/fc_ota_nokit.limits.toml"
