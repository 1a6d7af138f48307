include = "tests/cases/cace_base.toml"

[[spec]]
name = "output_level"
figure = "dc.idd_ma"
max = 1
unit = "V"
