title = "2 mm of M4 repeated with INVx3_R, uniform at 150 C"
tcr_per_k = 0.0039

[repeater]
cell = "INVx3"
flavour = "R"

[wire]
layer = "M4"
length_um = 2000

[input]
edge = "rise"
slew_ps = 20

[profile]
kind = "uniform"
temperature_c = 150

[receiver]
cell = "INVx3"
flavour = "R"
pin = "A"
side = ""
