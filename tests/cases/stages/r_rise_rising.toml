# Drawn by `zephrc draw-stages --seed 20261220`, which writes every case of this folder but the reversal pair
title = "NAND2xp5_R pin A into 1823 um of M6, rising input, rising profile"
tcr_per_k = 0.0042

[driver]
cell = "NAND2xp5"
flavour = "R"
pin = "A"
side = "B"
input_edge = "rise"
input_slew_ps = 21.2

[wire]
layer = "M6"
length_um = 1823
sections = 27

[profile]
kind = "rising"
low_c = 61.5
high_c = 89.5

[[receiver]]
name = "r1"
cell = "INVx3"
flavour = "L"
pin = "A"
side = ""
position_um = 1823
