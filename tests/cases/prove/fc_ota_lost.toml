# Configuration of the prove tests whose limits file is missing.
include = "tests/cases/prove/fc_ota_lost.limits.toml"
