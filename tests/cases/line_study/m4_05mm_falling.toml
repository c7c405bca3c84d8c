title = "5 mm of M4 repeated with INVx3_R, falling from 150 to 25 C"
tcr_per_k = 0.0039

[repeater]
cell = "INVx3"
flavour = "R"

[wire]
layer = "M4"
length_um = 5000

[input]
edge = "rise"
slew_ps = 20

[profile]
kind = "falling"
low_c = 25
high_c = 150

[receiver]
cell = "INVx3"
flavour = "R"
pin = "A"
side = ""
