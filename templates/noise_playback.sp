zephrc noise playback {{table}}
* One receiver copy per glitch, each with its own triangle on the pin and its own output load,
* from the signoff netlist. Include no other copy of these cells, since ngspice keeps the first
* definition of a subcircuit.
.include {{header}}
.include {{cells}}

* supplies and side inputs
vvdd vdd 0 {{vdd}}
vvss vss 0 0
{{side}}

* receivers
{{receivers}}

.tran 0.1p {{stop}}p 0 {{ceiling}}p
{{measures}}
.end
