# Configuration of the prove tests whose limits file sets no kit.
include = "tests/cases/prove/fc_ota_kitless.limits.toml"
