include = "tests/cases/datasheet_limits.toml"

# Judged at slow_hot only, so no figure of it is expected at tt
[[spec]]
name = "supply_current_mismatch_hot"
figure = "dc.idd_ma"
max = 6
unit = "mA"
samples = 2
corners = ["slow_hot"]
at = {vdd = 1.2}
