# Drawn by `zephrc draw-stages --seed 20261220`, which writes every case of this folder but the reversal pair
title = "NAND2xp5_SL pin A into 901 um of M3, rising input, uniform temperature"
tcr_per_k = 0.0032

[driver]
cell = "NAND2xp5"
flavour = "SL"
pin = "A"
side = "B"
input_edge = "rise"
input_slew_ps = 12.1

[wire]
layer = "M3"
length_um = 901
sections = 21

[profile]
kind = "uniform"
temperature_c = 122

[[receiver]]
name = "r1"
cell = "INVx3"
flavour = "L"
pin = "A"
side = ""
position_um = 901
