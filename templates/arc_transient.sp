zephrc arc transient {{cell}} {{arc}}
* One arc of the kit netlist: a straight input ramp into the cell, a lumped load on its output.
* The run starts from its DC operating point. Where ngspice finds none (BUFx4f_R driven low at
* ff_0c), the run is made again from rest: the supply ramps up and the cell settles (uic).
* VDD {{vdd}} V
.include {{models}}
.include {{netlist}}
.temp {{temperature}}
.options itl1=500 itl2=200 itl4=50

vvdd vdd 0 {{supply}}
vvss vss 0 0
vin in 0 pwl(0 {{from}} {{start}}p {{from}} {{end}}p {{to}})
cload out 0 {{load}}f
{{side_sources}}
x1 {{ports}} {{cell}}

.tran 0.1p {{stop}}p 0 1p{{uic}}
.meas tran tin when v(in)={{middle}} {{input_edge}}=1
.meas tran tmiddle when v(out)={{middle}} {{output_edge}}=last
.meas tran tlow when v(out)={{low}} {{output_edge}}=last
.meas tran thigh when v(out)={{high}} {{output_edge}}=last
.end
