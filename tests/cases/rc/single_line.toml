# One 1 mm line with the per-length M4 values of the ASAP7 platform's setRC.tcl typed in
# (0.0203083 kOhm/um, 0.189434 fF/um), in 200 pi sections behind a 1 kOhm source.
title = "1 mm single line, 200 pi sections"
vdd = 0.7
stop_ps = 12000

[[line]]
name = "wire"
length_um = 1000
sections = 200
section = "pi"
r_kohm_per_um = 0.0203083
c_ff_per_um = 0.189434
source_kohm = 1.0
load_ff = 1.0

[[run]]
name = "rise"
drive.wire = { kind = "ramp", from = 0.0, to = 0.7, start_ps = 50, duration_ps = 30 }

[[run]]
name = "pulse"
drive.wire = { kind = "pwl", points = [[0, 0.7], [100, 0.7], [140, 0.0], [2100, 0.0], [2120, 0.7]] }
