# Drawn by `zephrc draw-stages --seed 20261220`, which writes every case of this folder but the reversal pair
title = "INVx3_R pin A into 459 um of M3, rising input, uniform temperature"
tcr_per_k = 0.0042

[driver]
cell = "INVx3"
flavour = "R"
pin = "A"
side = ""
input_edge = "rise"
input_slew_ps = 96.5

[wire]
layer = "M3"
length_um = 459
sections = 14

[profile]
kind = "uniform"
temperature_c = 44.5

[[receiver]]
name = "r1"
cell = "AOI21xp5"
flavour = "L"
pin = "A1"
side = "A2 & !B"
position_um = 25

[[receiver]]
name = "r2"
cell = "NAND2xp5"
flavour = "SL"
pin = "A"
side = "B"
position_um = 224.2

[[receiver]]
name = "r3"
cell = "AOI21xp5"
flavour = "L"
pin = "A2"
side = "A1 & !B"
position_um = 459
