zephrc input capacitance {{cell}} pin {{pin}}
* Charge over swing drawn from the pin's source while the cell drives its nominal load.
.include {{models}}
.include {{netlist}}
.temp {{temperature}}
.options itl1=500 itl2=200 itl4=50

vvdd vdd 0 {{vdd}}
vvss vss 0 0
vin in 0 pwl(0 0 {{rise_start}}p 0 {{rise_end}}p {{vdd}} {{fall_start}}p {{vdd}} {{fall_end}}p 0)
cload out 0 {{load}}f
{{side_sources}}
x1 {{ports}} {{cell}}

.tran {{step}}p {{stop}}p
.meas tran qrise integ i(vin) from=0 to={{fall_start}}p
.meas tran qfall integ i(vin) from={{fall_start}}p to={{stop}}p
.end
