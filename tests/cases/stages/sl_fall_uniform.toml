# Drawn by `zephrc draw-stages --seed 20261220`, which writes every case of this folder but the reversal pair
title = "NAND2xp5_SL pin A into 272 um of M3, falling input, uniform temperature"
tcr_per_k = 0.0036

[driver]
cell = "NAND2xp5"
flavour = "SL"
pin = "A"
side = "B"
input_edge = "fall"
input_slew_ps = 33.7

[wire]
layer = "M3"
length_um = 272
sections = 24

[profile]
kind = "uniform"
temperature_c = 119.5

[[receiver]]
name = "r1"
cell = "INVx3"
flavour = "SL"
pin = "A"
side = ""
position_um = 52.7

[[receiver]]
name = "r2"
cell = "AOI21xp5"
flavour = "L"
pin = "B"
side = "!A1 & !A2"
position_um = 184.5

[[receiver]]
name = "r3"
cell = "INVx3"
flavour = "L"
pin = "A"
side = ""
position_um = 272
