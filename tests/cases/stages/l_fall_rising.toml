# Drawn by `zephrc draw-stages --seed 20261220`, which writes every case of this folder but the reversal pair
title = "AOI21xp5_L pin B into 95 um of M7, falling input, rising profile"
tcr_per_k = 0.0039

[driver]
cell = "AOI21xp5"
flavour = "L"
pin = "B"
side = "!A1 & !A2"
input_edge = "fall"
input_slew_ps = 174.9

[wire]
layer = "M7"
length_um = 95
sections = 18

[profile]
kind = "rising"
low_c = 96
high_c = 148.5

[[receiver]]
name = "r1"
cell = "AOI21xp5"
flavour = "L"
pin = "B"
side = "!A1 & !A2"
position_um = 45.1

[[receiver]]
name = "r2"
cell = "INVx3"
flavour = "L"
pin = "A"
side = ""
position_um = 95
