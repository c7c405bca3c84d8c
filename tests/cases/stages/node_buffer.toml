# A stage whose driver and one receiver have an internal node, the first stage of BUFx4f.
# Written by hand, not drawn: the CI sample holds BUFx4f_R at tt_25c only, so it stays at 25 C.
title = "BUFx4f_R into 700 um of M3, falling input, to a BUFx4f_R and an INVx3_L"
tcr_per_k = 0.0038

[driver]
cell = "BUFx4f"
flavour = "R"
pin = "A"
side = ""
input_edge = "fall"
input_slew_ps = 47.5

[wire]
layer = "M3"
length_um = 700
sections = 14

[profile]
kind = "uniform"
temperature_c = 25

[[receiver]]
name = "middle"
cell = "BUFx4f"
flavour = "R"
pin = "A"
side = ""
position_um = 333.3

[[receiver]]
name = "far"
cell = "INVx3"
flavour = "L"
pin = "A"
side = ""
position_um = 700
