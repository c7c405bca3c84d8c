# Drawn by `zephrc draw-stages --seed 20261220`, which writes every case of this folder but the reversal pair
title = "INVx3_L pin A into 327 um of M7, rising input, falling profile"
tcr_per_k = 0.0042

[driver]
cell = "INVx3"
flavour = "L"
pin = "A"
side = ""
input_edge = "rise"
input_slew_ps = 22.1

[wire]
layer = "M7"
length_um = 327
sections = 10

[profile]
kind = "falling"
low_c = 89
high_c = 125.5

[[receiver]]
name = "r1"
cell = "INVx3"
flavour = "R"
pin = "A"
side = ""
position_um = 327
