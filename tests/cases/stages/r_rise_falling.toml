# Drawn by `zephrc draw-stages --seed 20261220`, which writes every case of this folder but the reversal pair
title = "INVx3_R pin A into 727 um of M6, rising input, falling profile"
tcr_per_k = 0.0042

[driver]
cell = "INVx3"
flavour = "R"
pin = "A"
side = ""
input_edge = "rise"
input_slew_ps = 11.0

[wire]
layer = "M6"
length_um = 727
sections = 14

[profile]
kind = "falling"
low_c = 74.5
high_c = 102

[[receiver]]
name = "r1"
cell = "NAND2xp5"
flavour = "L"
pin = "B"
side = "A"
position_um = 727
