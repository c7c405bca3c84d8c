zephrc rc ladder {{case}} run {{run}}
* Linear RC netlist written from the case file. Each section is one subcircuit instance,
* and coupling capacitors are separate elements between matching section nodes.
.subckt gamma near far r=1 c=1
r1 near far {r}
c1 far 0 {c}
.ends
.subckt pi near far r=1 c=1
c1 near 0 {c/2}
r1 near far {r}
c2 far 0 {c/2}
.ends

* sources
{{sources}}

* lines
{{lines}}

* coupling
{{couplings}}

.temp 25
.options reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-20
.tran {{step}}p {{stop}}p 0 {{max_step}}p

.control
set filetype=ascii
run
rusage trantime tranpoints
write rc.raw {{vectors}}
.endc
.end
