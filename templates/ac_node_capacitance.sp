zephrc ac node capacitance {{cell}} {{arc}} node {{node}}
* Coupling of the internal node and the output to the input, node and output at DC points.
* With AC on one source, Im(i) / w of the node and output sources is their coupling to it.
* Im(i(vin)) / w with AC on each source in turn is the input's own row.
.include {{models}}
.include {{netlist}}
.temp {{temperature}}
.options itl1=500 itl2=200

vvdd vdd 0 {{vdd}}
vvss vss 0 0
vin in 0 dc 0 ac 0
vnode node 0 dc 0 ac 0
vout out 0 dc 0 ac 0
{{side_sources}}
x1 {{ports}} {{cell}}

.control
compose inputs values {{inputs}}
compose nodes values {{nodes}}
compose outputs values {{outputs}}
let w = 2 * pi * {{frequency}}
let i = 0
while i < length(inputs)
  let j = 0
  while j < length(nodes)
    let k = 0
    while k < length(outputs)
      let vi = inputs[i]
      let vn = nodes[j]
      let vo = outputs[k]
      alter vin dc = vi
      alter vnode dc = vn
      alter vout dc = vo
      alter vin ac = 1
      alter vnode ac = 0
      alter vout ac = 0
      ac lin 1 {{frequency}} {{frequency}}
      let part = imag(vnode#branch) / const.w
      set ni = "$&part"
      let part = imag(vout#branch) / const.w
      set oi = "$&part"
      let part = imag(vin#branch) / const.w
      set ii = "$&part"
      destroy all
      alter vin ac = 0
      alter vnode ac = 1
      ac lin 1 {{frequency}} {{frequency}}
      let part = imag(vnode#branch) / const.w
      set nn = "$&part"
      let part = imag(vout#branch) / const.w
      set on = "$&part"
      let part = imag(vin#branch) / const.w
      set in = "$&part"
      destroy all
      alter vnode ac = 0
      alter vout ac = 1
      ac lin 1 {{frequency}} {{frequency}}
      let part = imag(vnode#branch) / const.w
      set no = "$&part"
      let part = imag(vout#branch) / const.w
      set oo = "$&part"
      let part = imag(vin#branch) / const.w
      set io = "$&part"
      destroy all
      echo "zk $&vi $&vn $&vo $ni $nn $no $oi $on $oo $ii $in $io"
      let k = k + 1
    end
    let j = j + 1
  end
  let i = i + 1
end
.endc
.end
