zephrc receiver capacitance {{cell}} pin {{pin}}
* C(V) of one input pin at VDD = {{vdd}} V while the cell drives its nominal load: the input ramps at the nominal
* slew's rate from {{low}} V to {{high}} V and back, past both rails, and the pin's current over
* that rate is its capacitance at each input voltage, for a rising and a falling input.
* The run starts from its DC operating point. Where ngspice finds none (BUFx4f_R driven low at
* ff_0c), the run is made again from rest: the supply ramps up and the cell settles (uic).
* The run goes on past the last edge, because ngspice can abort at its stop time.
.include {{models}}
.include {{netlist}}
.temp {{temperature}}
.options itl1=500 itl2=200 itl4=50

vvdd vdd 0 {{supply}}
vvss vss 0 0
vin in 0 pwl(0 {{low}} {{rise_start}}p {{low}} {{rise_end}}p {{high}} {{fall_start}}p {{high}} {{fall_end}}p {{low}})
cload out 0 {{load}}f
{{side_sources}}
x1 {{ports}} {{cell}}

.tran 0.05p {{run_stop}}p 0 {{max_step}}p{{uic}}
.control
set wr_singlescale
run
wrdata receiver_cv.txt v(in) i(vin)
.endc
.end
