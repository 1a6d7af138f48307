include = "tests/cases/cace_base.toml"
kit = "nokit"
