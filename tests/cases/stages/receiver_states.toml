# Receivers in side states other than their pin's first characterised one, each placed as the
# arc of its own state. Written by hand, not drawn.
title = "NAND2xp5_R into 300 um of M3, AOI21xp5 pin B receivers with A1 or A2 high, rising from 25 C at the driver to 100 C"
tcr_per_k = 0.0039

[driver]
cell = "NAND2xp5"
flavour = "R"
pin = "A"
side = "B"
input_edge = "fall"
input_slew_ps = 20

[wire]
layer = "M3"
length_um = 300
sections = 12

[profile]
kind = "rising"
low_c = 25
high_c = 100

[[receiver]]
name = "middle"
cell = "AOI21xp5"
flavour = "R"
pin = "B"
side = "A1 & !A2"
position_um = 150

[[receiver]]
name = "far"
cell = "AOI21xp5"
flavour = "SL"
pin = "B"
side = "!A1 & A2"
position_um = 300
