zephrc receiver capacitance {{cell}} pin {{pin}}
* C(V) of one input pin while the cell drives its nominal load: the input ramps at the nominal
* slew's rate from {{low}} V to {{high}} V and back, past both rails, and the pin's current over
* that rate is its capacitance at each input voltage, for a rising and a falling input.
* The run starts from its DC operating point, with 1 TOhm from every node to ground (rshunt).
* The run goes on past the last edge, because ngspice can abort at its stop time.
.include {{models}}
.include {{netlist}}
.temp {{temperature}}
.options itl1=500 itl2=200 itl4=50 rshunt=1e12

vvdd vdd 0 {{vdd}}
vvss vss 0 0
vin in 0 pwl(0 {{low}} {{rise_start}}p {{low}} {{rise_end}}p {{high}} {{fall_start}}p {{high}} {{fall_end}}p {{low}})
cload out 0 {{load}}f
{{side_sources}}
x1 {{ports}} {{cell}}

.tran 0.05p {{run_stop}}p 0 {{max_step}}p
.control
set wr_singlescale
run
wrdata receiver_cv.txt v(in) i(vin)
.endc
.end
