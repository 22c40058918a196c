include = "tests/cases/datasheet/small.limits.toml"

[[spec]]
name = "power"
figure = "mod.power_mw"
max = 1.7
unit = "mW"
corners = ["tt_1v80_27"]
about = "Power"

[[spec]]
name = "dec_bench"
figure = "dec.failures"
max = 0
unit = "failures"
about = "Decimation filter bench"
