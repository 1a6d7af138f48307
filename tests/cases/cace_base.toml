# A small configuration for the CACE generator's tests; the others include it
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {ibias = 100e-6}

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.14
temp = 85
res = "wcs"
cap = "wcs"
params = {ibias = 90e-6}

[[bench]]
name = "ac"
deck = "build/benches/tb_ac.spice"

[[bench]]
name = "dc"
deck = "build/benches/tb_dc.spice"

[[bench]]
name = "noise"
deck = "build/benches/tb_noise.spice"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 15
unit = "dB"

[[spec]]
name = "noise_figure"
figure = "noise.nf_db"
max = 4
unit = "dB"
