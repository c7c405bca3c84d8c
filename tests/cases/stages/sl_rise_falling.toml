# Drawn by `zephrc draw-stages --seed 20261220`, which writes every case of this folder but the reversal pair
title = "NAND2xp5_SL pin A into 72 um of M5, rising input, falling profile"
tcr_per_k = 0.0039

[driver]
cell = "NAND2xp5"
flavour = "SL"
pin = "A"
side = "B"
input_edge = "rise"
input_slew_ps = 23.8

[wire]
layer = "M5"
length_um = 72
sections = 13

[profile]
kind = "falling"
low_c = 53.5
high_c = 97.5

[[receiver]]
name = "r1"
cell = "INVx3"
flavour = "L"
pin = "A"
side = ""
position_um = 14.3

[[receiver]]
name = "r2"
cell = "NAND2xp5"
flavour = "R"
pin = "B"
side = "A"
position_um = 26.7

[[receiver]]
name = "r3"
cell = "NAND2xp5"
flavour = "SL"
pin = "A"
side = "B"
position_um = 72
