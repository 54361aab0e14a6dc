# Case of tests/char.test: a configuration with no [models] table
include = "signoff/hd.limits.toml"

[library]
cells = ["abtrack_hd__inv_1"]
