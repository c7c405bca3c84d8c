# Drawn by `zephrc draw-stages --seed 20261220`, which writes every case of this folder but the reversal pair
title = "AOI21xp5_L pin A2 into 91 um of M6, falling input, uniform temperature"
tcr_per_k = 0.0031

[driver]
cell = "AOI21xp5"
flavour = "L"
pin = "A2"
side = "A1 & !B"
input_edge = "fall"
input_slew_ps = 262.8

[wire]
layer = "M6"
length_um = 91
sections = 24

[profile]
kind = "uniform"
temperature_c = 140.5

[[receiver]]
name = "r1"
cell = "NAND2xp5"
flavour = "L"
pin = "B"
side = "A"
position_um = 12.4

[[receiver]]
name = "r2"
cell = "INVx3"
flavour = "R"
pin = "A"
side = ""
position_um = 85.2

[[receiver]]
name = "r3"
cell = "AOI21xp5"
flavour = "L"
pin = "B"
side = "!A1 & !A2"
position_um = 91
