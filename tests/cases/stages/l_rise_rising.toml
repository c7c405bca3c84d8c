# Drawn by `zephrc draw-stages --seed 20261220`, which writes every case of this folder but the reversal pair
title = "INVx3_L pin A into 1433 um of M2, rising input, rising profile"
tcr_per_k = 0.0033

[driver]
cell = "INVx3"
flavour = "L"
pin = "A"
side = ""
input_edge = "rise"
input_slew_ps = 26.2

[wire]
layer = "M2"
length_um = 1433
sections = 25

[profile]
kind = "rising"
low_c = 104
high_c = 121.5

[[receiver]]
name = "r1"
cell = "INVx3"
flavour = "SL"
pin = "A"
side = ""
position_um = 1301.7

[[receiver]]
name = "r2"
cell = "NAND2xp5"
flavour = "L"
pin = "B"
side = "A"
position_um = 1433
