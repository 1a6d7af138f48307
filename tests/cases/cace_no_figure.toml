include = "tests/cases/cace_base.toml"

# The ac bench measures no gain_xx.
[[spec]]
name = "gain_wrong"
figure = "ac.gain_xx"
min = 15
unit = "dB"
