# The profile-reversal pair: one unrepeated, wire-dominated stage whose two profile directions
# ngspice separates by more than twice the stage bound. Written by hand, not drawn.
title = "INVx3_R, three in parallel, into 1 mm of M4, falling from 150 C at the driver to 25 C"
tcr_per_k = 0.0039

[driver]
cell = "INVx3"
flavour = "R"
pin = "A"
side = ""
copies = 3
input_edge = "rise"
input_slew_ps = 25

[wire]
layer = "M4"
length_um = 1000
sections = 20

[profile]
kind = "falling"
low_c = 25
high_c = 150

[[receiver]]
name = "far"
cell = "INVx3"
flavour = "R"
pin = "A"
side = ""
position_um = 1000
