zephrc line {{case}}
* {{title}}
* The repeated line at the transistor level from the signoff netlist, once for each input edge that
* the case asks for (line a rising, line b falling). Each instance's dtemp is its temperature less
* the header's .temp; each wire resistor has its own temp.
* Include no other copy of these cells, since ngspice keeps the first definition of a subcircuit.
.include {{header}}
.include {{cells}}
.model zwire r tnom=25 tc1={{tcr}}

* supplies and inputs
vvdd vdd 0 {{vdd}}
vvss vss 0 0
{{inputs}}

{{lines}}

* Each repeater input starts at its logic level, which spares the operating point hundreds of
* iterations on a long chain; the levels are hints that ngspice releases before it solves.
.nodeset {{nodeset}}

.tran 0.1p {{stop}}p 0 1p
{{measures}}
.end
