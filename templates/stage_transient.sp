zephrc stage {{case}}
* {{title}}
* Driver, wire and receivers at the transistor level from the signoff netlist. Each instance's
* dtemp is its temperature less the header's .temp; each wire resistor has its own temp.
* Include no other copy of these cells, since ngspice keeps the first definition of a subcircuit.
.include {{header}}
.include {{cells}}
.model zwire r tnom=25 tc1={{tcr}}

* supplies and input
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vin in 0 pwl(0 {{from}} {{start}}p {{from}} {{end}}p {{to}})

* driver
{{driver}}

* wire
{{wire}}

* receivers
{{receivers}}

.tran 0.1p {{stop}}p 0 1p
.meas tran t_in when v(in)={{middle}} cross=1
{{measures}}
.end
