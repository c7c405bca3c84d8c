zephrc noise playback {{table}}
* One receiver copy per glitch, each with its own triangle on the pin and its own output load,
* from the signoff netlist. Include no other copy of these cells, since ngspice keeps the first
* definition of a subcircuit.
* Each output is measured less VDD/2 through a unity-gain source, because ngspice prints a
* measure to 7 digits, and an output that peaks within 0.1 uV of VDD/2 (as it does at a height
* found by a fine bisection) would read as VDD/2 itself.
.include {{header}}
.include {{cells}}
* KLU and longer DC iteration limits, as in the characteriser's decks: with ngspice's default
* solver, a deck of 47 AOI21xp5_R copies at tt_25c found no operating point.
.options itl1=500 itl2=200 klu

* supplies and side inputs
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vhalf half 0 {{half}}
{{side}}

* receivers
{{receivers}}

.tran 0.1p {{stop}}p 0 {{ceiling}}p
{{measures}}
.end
