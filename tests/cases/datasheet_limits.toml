# Limits for the datasheet comparison tests
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.14
temp = 85

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 15
unit = "dB"

[[spec]]
name = "bandwidth"
figure = "ac.bw_ghz"
min = 2
unit = "GHz"

[[spec]]
name = "supply_current"
figure = "dc.idd_ma"
max = 6
unit = "mA"
at = {vdd = 1.2}

[[spec]]
name = "core_area"
figure = "lna.area_um2"
max = 10000
unit = "um2"

[[spec]]
name = "stability"
figure = "sparam.k_min"
min = 1
unit = ""
stretch = true

[[spec]]
name = "iip3"
figure = "ip3.iip3_dbm"
min = 0
unit = "dBm"
stretch = true

[[spec]]
name = "supply_current_mismatch"
figure = "dc.idd_ma"
max = 6
unit = "mA"
samples = 2
at = {vdd = 1.2}

[[spec]]
name = "gain_mismatch"
figure = "ac.gain_db"
min = 15
unit = "dB"
samples = 2
