# Drawn by `zephrc draw-stages --seed 20261220`, which writes every case of this folder but the reversal pair
title = "AOI21xp5_R pin A1 into 52 um of M3, falling input, rising profile"
tcr_per_k = 0.0036

[driver]
cell = "AOI21xp5"
flavour = "R"
pin = "A1"
side = "A2 & !B"
input_edge = "fall"
input_slew_ps = 111.3

[wire]
layer = "M3"
length_um = 52
sections = 14

[profile]
kind = "rising"
low_c = 72.5
high_c = 85.5

[[receiver]]
name = "r1"
cell = "INVx3"
flavour = "L"
pin = "A"
side = ""
position_um = 6.8

[[receiver]]
name = "r2"
cell = "INVx3"
flavour = "SL"
pin = "A"
side = ""
position_um = 35.1

[[receiver]]
name = "r3"
cell = "INVx3"
flavour = "SL"
pin = "A"
side = ""
position_um = 52
