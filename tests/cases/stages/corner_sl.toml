# Drawn by `zephrc draw-stages --seed 20261220`, which writes every case of this folder but the reversal pair
title = "INVx3_SL pin A into 146 um of M6, rising input, the corner's temperature"
tcr_per_k = 0.0037

[driver]
cell = "INVx3"
flavour = "SL"
pin = "A"
side = ""
input_edge = "rise"
input_slew_ps = 35.8

[wire]
layer = "M6"
length_um = 146
sections = 10

[profile]
kind = "corner"

[[receiver]]
name = "r1"
cell = "INVx3"
flavour = "R"
pin = "A"
side = ""
position_um = 146
