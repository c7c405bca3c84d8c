# Drawn by `zephrc draw-stages --seed 20261220`, which writes every case of this folder but the reversal pair
title = "INVx3_SL pin A into 447 um of M6, falling input, falling profile"
tcr_per_k = 0.0035

[driver]
cell = "INVx3"
flavour = "SL"
pin = "A"
side = ""
input_edge = "fall"
input_slew_ps = 24.0

[wire]
layer = "M6"
length_um = 447
sections = 10

[profile]
kind = "falling"
low_c = 116
high_c = 139.5

[[receiver]]
name = "r1"
cell = "NAND2xp5"
flavour = "R"
pin = "A"
side = "B"
position_um = 447
