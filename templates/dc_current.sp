zephrc dc current {{cell}} {{arc}}
* Output current I(Vin, Vout) of one stage: nested DC sweep, output source inner.
.include {{models}}
.include {{netlist}}
.temp {{temperature}}
.options itl1=500 itl2=200

vvdd vdd 0 {{vdd}}
vvss vss 0 0
vin in 0 0
vout out 0 0
{{side_sources}}
x1 {{ports}} {{cell}}

.control
set wr_singlescale
dc vout {{start}} {{stop}} {{step}} vin {{start}} {{stop}} {{step}}
wrdata dc_current.txt i(vout)
.endc
.end
