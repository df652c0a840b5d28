include = "tests/cases/crossings_limits.toml"
