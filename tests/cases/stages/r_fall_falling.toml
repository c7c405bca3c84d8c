# Drawn by `zephrc draw-stages --seed 20261220`, which writes every case of this folder but the reversal pair
title = "AOI21xp5_R pin A1 into 232 um of M2, falling input, falling profile"
tcr_per_k = 0.0041

[driver]
cell = "AOI21xp5"
flavour = "R"
pin = "A1"
side = "A2 & !B"
input_edge = "fall"
input_slew_ps = 21.3

[wire]
layer = "M2"
length_um = 232
sections = 21

[profile]
kind = "falling"
low_c = 60.5
high_c = 87

[[receiver]]
name = "r1"
cell = "INVx3"
flavour = "R"
pin = "A"
side = ""
position_um = 232
