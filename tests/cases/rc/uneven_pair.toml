# Two unequal 300 um lines with a strong coupling share: the coupling is two thirds of line a's
# capacitance and 57 % of line b's. Line a is narrow and driven weakly, line b wide and strong.
title = "300 um uneven pair, 30 pi sections, strong coupling"
vdd = 0.7
stop_ps = 4000

[[line]]
name = "a"
length_um = 300
sections = 30
section = "pi"
r_kohm_per_um = 0.0462
c_ff_per_um = 0.06
source_kohm = 2.0
load_ff = 1.5

[[line]]
name = "b"
length_um = 300
sections = 30
section = "pi"
r_kohm_per_um = 0.02
c_ff_per_um = 0.09
source_kohm = 0.4
load_ff = 6.0

[[coupling]]
between = ["a", "b"]
c_ff_per_um = 0.12

[[run]]
name = "b_rises_a_quiet"
drive.a = { kind = "dc", level = 0.0 }
drive.b = { kind = "ramp", from = 0.0, to = 0.7, start_ps = 20, duration_ps = 15 }

[[run]]
name = "a_falls_b_quiet"
drive.a = { kind = "ramp", from = 0.7, to = 0.0, start_ps = 20, duration_ps = 40 }
drive.b = { kind = "dc", level = 0.7 }

# Opposite edges with mismatched transition times
[[run]]
name = "opposite_mismatched"
drive.a = { kind = "ramp", from = 0.0, to = 0.7, start_ps = 20, duration_ps = 10 }
drive.b = { kind = "ramp", from = 0.7, to = 0.0, start_ps = 30, duration_ps = 80 }

# A triangular pulse on b, as a glitch source, with a held low
[[run]]
name = "b_pulse"
drive.a = { kind = "dc", level = 0.0 }
drive.b = { kind = "pwl", points = [[0, 0.0], [30, 0.0], [45, 0.7], [60, 0.0]] }
