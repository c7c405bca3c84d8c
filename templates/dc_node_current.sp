zephrc dc node current {{cell}} {{arc}} node {{node}}
* Output and internal-node currents I(Vin, Vnode, Vout): one nested DC sweep of the node
* and output sources, output inner, at each input voltage of this run.
.include {{models}}
.include {{netlist}}
.temp {{temperature}}
.options itl1=500 itl2=200

vvdd vdd 0 {{vdd}}
vvss vss 0 0
vin in 0 0
vnode node 0 0
vout out 0 0
{{side_sources}}
x1 {{ports}} {{cell}}

.control
set wr_singlescale
set appendwrite
compose inputs values {{inputs}}
let i = 0
while i < length(inputs)
  let vi = inputs[i]
  alter vin dc = vi
  dc vout {{start}} {{stop}} {{step}} vnode {{node_start}} {{node_stop}} {{step}}
  wrdata dc_node_current.txt v(in) v(node) i(vout) i(vnode)
  destroy all
  let i = i + 1
end
.endc
.end
