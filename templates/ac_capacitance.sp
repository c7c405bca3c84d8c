zephrc ac capacitance {{cell}} {{arc}}
* Miller and total output capacitance at DC points from the output source's AC current.
* Cm = Im(i(vout)) / w with AC on the input, Cm + Co = -Im(i(vout)) / w with AC on the output.
* The input row is Im(i(vin)) / w with AC on the input and then on the output.
.include {{models}}
.include {{netlist}}
.temp {{temperature}}
.options itl1=500 itl2=200

vvdd vdd 0 {{vdd}}
vvss vss 0 0
vin in 0 dc 0 ac 0
vout out 0 dc 0 ac 0
{{side_sources}}
x1 {{ports}} {{cell}}

.control
compose inputs values {{inputs}}
compose outputs values {{outputs}}
let w = 2 * pi * {{frequency}}
let i = 0
while i < length(inputs)
  let j = 0
  while j < length(outputs)
    let vi = inputs[i]
    let vo = outputs[j]
    alter vin dc = vi
    alter vout dc = vo
    alter vin ac = 1
    alter vout ac = 0
    ac lin 1 {{frequency}} {{frequency}}
    let cm = imag(vout#branch) / const.w
    echo "zcm $&const.vi $&const.vo $&cm"
    let cii = imag(vin#branch) / const.w
    echo "zii $&const.vi $&const.vo $&cii"
    alter vin ac = 0
    alter vout ac = 1
    ac lin 1 {{frequency}} {{frequency}}
    let ct = -imag(vout#branch) / const.w
    echo "zct $&const.vi $&const.vo $&ct"
    let cio = imag(vin#branch) / const.w
    echo "zio $&const.vi $&const.vo $&cio"
    destroy all
    let j = j + 1
  end
  let i = i + 1
end
.endc
.end
