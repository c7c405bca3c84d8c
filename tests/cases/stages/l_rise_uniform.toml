# Drawn by `zephrc draw-stages --seed 20261220`, which writes every case of this folder but the reversal pair
title = "AOI21xp5_L pin A2 into 198 um of M3, rising input, uniform temperature"
tcr_per_k = 0.0031

[driver]
cell = "AOI21xp5"
flavour = "L"
pin = "A2"
side = "A1 & !B"
input_edge = "rise"
input_slew_ps = 200.5

[wire]
layer = "M3"
length_um = 198
sections = 10

[profile]
kind = "uniform"
temperature_c = 72

[[receiver]]
name = "r1"
cell = "AOI21xp5"
flavour = "SL"
pin = "A2"
side = "A1 & !B"
position_um = 4.6

[[receiver]]
name = "r2"
cell = "NAND2xp5"
flavour = "L"
pin = "A"
side = "B"
position_um = 53.7

[[receiver]]
name = "r3"
cell = "INVx3"
flavour = "SL"
pin = "A"
side = ""
position_um = 198
