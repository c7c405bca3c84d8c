# The 4 mm pair of sharma_pair.toml driven by steps (0.1 ps edges) with no source resistance,
# for Sakurai's coupled-line estimate. Only the 30 fF loads lie outside that estimate's model.
title = "4 mm coupled pair driven by steps"
vdd = 0.7
stop_ps = 250

[[line]]
name = "aggressor"
length_um = 4000
sections = 50
section = "gamma"
r_kohm_per_um = 1.25e-5
c_ff_per_um = 0.126
source_kohm = 0
load_ff = 30

[[line]]
name = "victim"
length_um = 4000
sections = 50
section = "gamma"
r_kohm_per_um = 1.25e-5
c_ff_per_um = 0.126
source_kohm = 0
load_ff = 30

[[coupling]]
between = ["victim", "aggressor"]
c_ff_per_um = 0.064

[[run]]
name = "aggressor_quiet"
drive.aggressor = { kind = "dc", level = 0.0 }
drive.victim = { kind = "ramp", from = 0.0, to = 0.7, start_ps = 10, duration_ps = 0.1 }

[[run]]
name = "in_phase"
drive.aggressor = { kind = "ramp", from = 0.0, to = 0.7, start_ps = 10, duration_ps = 0.1 }
drive.victim = { kind = "ramp", from = 0.0, to = 0.7, start_ps = 10, duration_ps = 0.1 }

[[run]]
name = "opposite"
drive.aggressor = { kind = "ramp", from = 0.7, to = 0.0, start_ps = 10, duration_ps = 0.1 }
drive.victim = { kind = "ramp", from = 0.0, to = 0.7, start_ps = 10, duration_ps = 0.1 }
