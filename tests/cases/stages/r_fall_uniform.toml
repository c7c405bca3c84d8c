# Drawn by `zephrc draw-stages --seed 20261220`, which writes every case of this folder but the reversal pair
title = "INVx3_R pin A into 275 um of M6, falling input, uniform temperature"
tcr_per_k = 0.0037

[driver]
cell = "INVx3"
flavour = "R"
pin = "A"
side = ""
input_edge = "fall"
input_slew_ps = 291.9

[wire]
layer = "M6"
length_um = 275
sections = 27

[profile]
kind = "uniform"
temperature_c = 62

[[receiver]]
name = "r1"
cell = "NAND2xp5"
flavour = "SL"
pin = "B"
side = "A"
position_um = 275
