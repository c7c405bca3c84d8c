# Drawn by `zephrc draw-stages --seed 20261220`, which writes every case of this folder but the reversal pair
title = "INVx3_L pin A into 479 um of M4, falling input, falling profile"
tcr_per_k = 0.0030

[driver]
cell = "INVx3"
flavour = "L"
pin = "A"
side = ""
input_edge = "fall"
input_slew_ps = 288.2

[wire]
layer = "M4"
length_um = 479
sections = 17

[profile]
kind = "falling"
low_c = 98
high_c = 135

[[receiver]]
name = "r1"
cell = "AOI21xp5"
flavour = "SL"
pin = "B"
side = "!A1 & !A2"
position_um = 133.9

[[receiver]]
name = "r2"
cell = "AOI21xp5"
flavour = "SL"
pin = "A1"
side = "A2 & !B"
position_um = 285.2

[[receiver]]
name = "r3"
cell = "AOI21xp5"
flavour = "R"
pin = "A2"
side = "A1 & !B"
position_um = 479
