kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.14
temp = 85

[[bench]]
name = "ac"
deck = "build/benches/tb_ac.spice"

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
