# Drawn by `zephrc draw-stages --seed 20261220`, which writes every case of this folder but the reversal pair
title = "AOI21xp5_R pin B into 401 um of M6, rising input, the corner's temperature"
tcr_per_k = 0.0030

[driver]
cell = "AOI21xp5"
flavour = "R"
pin = "B"
side = "A1 & !A2"
input_edge = "rise"
input_slew_ps = 99.6

[wire]
layer = "M6"
length_um = 401
sections = 30

[profile]
kind = "corner"

[[receiver]]
name = "r1"
cell = "AOI21xp5"
flavour = "SL"
pin = "A2"
side = "A1 & !B"
position_um = 199.3

[[receiver]]
name = "r2"
cell = "INVx3"
flavour = "R"
pin = "A"
side = ""
position_um = 401
