include = "tests/cases/cace_base.toml"

[[spec]]
name = "supply_current"
figure = "dc.idd_ma"
max = 6
unit = "mA"
at = {vdd = 1.2}

[[spec]]
name = "supply_current_low"
figure = "dc.idd_ma"
max = 6
unit = "mA"
at = {vdd = 1.14}
