title = "1 mm of M4 repeated with INVx3_L, rising from 25 to 150 C, into AOI21xp5_L pin B"
tcr_per_k = 0.0039

[repeater]
cell = "INVx3"
flavour = "L"

[wire]
layer = "M4"
length_um = 1000

[input]
edge = "rise"
slew_ps = 17.9

[profile]
kind = "rising"
low_c = 25
high_c = 150

[receiver]
cell = "AOI21xp5"
flavour = "L"
pin = "B"
side = "!A1 & !A2"
