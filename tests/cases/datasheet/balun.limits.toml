# Small specification for the datasheet tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "s11"
figure = "sparam.s11_max_db"
max = -10
unit = "dB"
about = "Input return loss, worst S11 from 0.4 to 2.4 GHz"

[[spec]]
name = "noise_figure"
figure = "noise.nf_db"
max = 7
unit = "dB"
about = "Noise figure at 1 GHz"
out_of_reach = ["doc/notes/noise-figure-1.md", "doc/notes/noise-figure-2.md", "doc/notes/noise-figure-3.md"]

[[spec]]
name = "noise_figure_stretch"
figure = "noise.nf_db"
max = 5.5
stretch = true
unit = "dB"
