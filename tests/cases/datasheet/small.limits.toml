# Small specification for the datasheet tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt_1v80_27"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_1v62_85"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 72
unit = "dB"
about = "DC gain"

[[spec]]
name = "gain_stretch"
figure = "amp.gain_db"
min = 80
unit = "dB"
stretch = true
about = "DC gain, stretch"

[[spec]]
name = "settle"
figure = "step.settle_ns"
max = 60
unit = "ns"
about = "Settling to 0.1%"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 78
unit = "dB"
about = "Model SNDR at -6 dBFS"

[[spec]]
name = "noise_snr"
figure = "noise.noise_snr_db"
min = 80
unit = "dB"
about = "SNR allowed by the first integrator's noise"
