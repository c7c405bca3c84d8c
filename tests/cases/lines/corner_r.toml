title = "1 mm of M4 repeated with INVx3_R at the corner's own temperature"
tcr_per_k = 0.0039

[repeater]
cell = "INVx3"
flavour = "R"

[wire]
layer = "M4"
length_um = 1000

[input]
edge = "rise"
slew_ps = 23.7

[profile]
kind = "corner"

[receiver]
cell = "INVx3"
flavour = "R"
pin = "A"
side = ""
