title = "1 mm of M4 repeated with INVx3_SL, falling from 150 to 25 C, into NAND2xp5_SL pin A"
tcr_per_k = 0.0039

[repeater]
cell = "INVx3"
flavour = "SL"

[wire]
layer = "M4"
length_um = 1000

[input]
edge = "rise"
slew_ps = 41.5

[profile]
kind = "falling"
low_c = 25
high_c = 150

[receiver]
cell = "NAND2xp5"
flavour = "SL"
pin = "A"
side = "B"
