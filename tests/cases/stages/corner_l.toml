# Drawn by `zephrc draw-stages --seed 20261220`, which writes every case of this folder but the reversal pair
title = "INVx3_L pin A into 705 um of M2, falling input, the corner's temperature"
tcr_per_k = 0.0027

[driver]
cell = "INVx3"
flavour = "L"
pin = "A"
side = ""
input_edge = "fall"
input_slew_ps = 10.2

[wire]
layer = "M2"
length_um = 705
sections = 8

[profile]
kind = "corner"

[[receiver]]
name = "r1"
cell = "AOI21xp5"
flavour = "R"
pin = "A1"
side = "A2 & !B"
position_um = 705
