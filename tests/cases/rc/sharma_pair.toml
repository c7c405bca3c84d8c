# The 4 mm coupled pair of "Effect of Equal and Mismatched Signal Transition Time on Power
# Dissipation in Global VLSI Interconnects", section 2, RC only: R = 12,500 Ohm/m per line,
# C = [190p, -64p; -64p, 190p] F/m (126 pF/m to ground, 64 pF/m between the lines),
# 50 gamma sections and 30 fF far-end loads. The paper's drivers are transistors of a process
# that is not on this machine, so each line is driven through a linear 100 Ohm source.
title = "4 mm coupled pair, 50 gamma sections, 30 fF loads, 100 Ohm sources"
vdd = 0.7
stop_ps = 600

[[line]]
name = "aggressor"
length_um = 4000
sections = 50
section = "gamma"
r_kohm_per_um = 1.25e-5
c_ff_per_um = 0.126
source_kohm = 0.1
load_ff = 30

[[line]]
name = "victim"
length_um = 4000
sections = 50
section = "gamma"
r_kohm_per_um = 1.25e-5
c_ff_per_um = 0.126
source_kohm = 0.1
load_ff = 30

[[coupling]]
between = ["victim", "aggressor"]
c_ff_per_um = 0.064

[[run]]
name = "quiet_low"
drive.aggressor = { kind = "ramp", from = 0.0, to = 0.7, start_ps = 20, duration_ps = 25 }
drive.victim = { kind = "dc", level = 0.0 }

[[run]]
name = "quiet_high"
drive.aggressor = { kind = "ramp", from = 0.7, to = 0.0, start_ps = 20, duration_ps = 25 }
drive.victim = { kind = "dc", level = 0.7 }

[[run]]
name = "in_phase"
drive.aggressor = { kind = "ramp", from = 0.0, to = 0.7, start_ps = 20, duration_ps = 25 }
drive.victim = { kind = "ramp", from = 0.0, to = 0.7, start_ps = 20, duration_ps = 25 }

# Case II of the paper: the aggressor falls while the victim rises
[[run]]
name = "opposite"
drive.aggressor = { kind = "ramp", from = 0.7, to = 0.0, start_ps = 20, duration_ps = 25 }
drive.victim = { kind = "ramp", from = 0.0, to = 0.7, start_ps = 20, duration_ps = 25 }
