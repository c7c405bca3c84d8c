zephrc input capacitance {{cell}} pin {{pin}}
* Charge over swing drawn from the pin's source while the cell drives its nominal load.
* The run starts from its DC operating point. Where ngspice finds none (BUFx4f_R driven low at
* ff_0c), the run is made again from rest: the supply ramps up and the cell settles (uic).
.include {{models}}
.include {{netlist}}
.temp {{temperature}}
.options itl1=500 itl2=200 itl4=50

vvdd vdd 0 {{supply}}
vvss vss 0 0
* The ramps pass VDD/2 at a corner of their own, so that ngspice puts a time point there.
* The run goes on past the last measure, because ngspice can abort at its stop time (BUFx4f_SL at ff_0c).
vin in 0 pwl(0 0 {{rise_start}}p 0 {{rise_half}}p {{half}} {{rise_end}}p {{vdd}} {{fall_start}}p {{vdd}} {{fall_half}}p {{half}} {{fall_end}}p 0)
cload out 0 {{load}}f
{{side_sources}}
x1 {{ports}} {{cell}}

* A 0.3 ps ceiling sent BUFx4f_R at ss_100c into 14,301 rejected steps and 203 s, against 8 s at 0.2 ps.
.tran {{step}}p {{run_stop}}p 0 0.2p{{uic}}
.meas tran qrise integ i(vin) from={{settle}}p to={{fall_start}}p
.meas tran qfall integ i(vin) from={{fall_start}}p to={{stop}}p
* the first half of each edge's swing, before the output moves: 0 to VDD/2 rising, VDD to VDD/2 falling
.meas tran qrise_half integ i(vin) from={{settle}}p to={{rise_half}}p
.meas tran qfall_half integ i(vin) from={{fall_start}}p to={{fall_half}}p
.end
