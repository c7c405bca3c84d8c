# Drawn by `zephrc draw-stages --seed 20261220`, which writes every case of this folder but the reversal pair
title = "NAND2xp5_SL pin B into 575 um of M3, falling input, rising profile"
tcr_per_k = 0.0026

[driver]
cell = "NAND2xp5"
flavour = "SL"
pin = "B"
side = "A"
input_edge = "fall"
input_slew_ps = 12.6

[wire]
layer = "M3"
length_um = 575
sections = 8

[profile]
kind = "rising"
low_c = 115
high_c = 129

[[receiver]]
name = "r1"
cell = "NAND2xp5"
flavour = "R"
pin = "B"
side = "A"
position_um = 149.4

[[receiver]]
name = "r2"
cell = "AOI21xp5"
flavour = "R"
pin = "A1"
side = "A2 & !B"
position_um = 575
