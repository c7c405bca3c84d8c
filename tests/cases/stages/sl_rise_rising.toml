# Drawn by `zephrc draw-stages --seed 20261220`, which writes every case of this folder but the reversal pair
title = "NAND2xp5_SL pin B into 61 um of M5, rising input, rising profile"
tcr_per_k = 0.0035

[driver]
cell = "NAND2xp5"
flavour = "SL"
pin = "B"
side = "A"
input_edge = "rise"
input_slew_ps = 20.7

[wire]
layer = "M5"
length_um = 61
sections = 5

[profile]
kind = "rising"
low_c = 90
high_c = 132.5

[[receiver]]
name = "r1"
cell = "INVx3"
flavour = "R"
pin = "A"
side = ""
position_um = 14.3

[[receiver]]
name = "r2"
cell = "NAND2xp5"
flavour = "L"
pin = "B"
side = "A"
position_um = 61
