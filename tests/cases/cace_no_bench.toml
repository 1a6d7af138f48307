include = "tests/cases/cace_base.toml"

[[spec]]
name = "lost"
figure = "nobench.gain_db"
min = 15
unit = "dB"
