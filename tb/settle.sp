* dac8 settling into 1 pF, the twelve steps of the specification

XDUT VREFH VREFL D7 D6 D5 D4 D3 D2 D1 D0 OUT VDD VSS dac8
XLOAD OUT VSS cap_cmim w=25.8u l=25.8u
.param vrefl = 0

VREFH VREFH 0 {vref}
VREFL VREFL 0 {vrefl}
VDD VDD 0 {vdd}
VSS VSS 0 0

* CODE SOURCES
* The deck rewrites each PWL before every analysis. The edge starts at 5 ns and lasts 1 ns.
VD7 D7 0 pwl(0 0 1n 0)
VD6 D6 0 pwl(0 0 1n 0)
VD5 D5 0 pwl(0 0 1n 0)
VD4 D4 0 pwl(0 0 1n 0)
VD3 D3 0 pwl(0 0 1n 0)
VD2 D2 0 pwl(0 0 1n 0)
VD1 D1 0 pwl(0 0 1n 0)
VD0 D0 0 pwl(0 0 1n 0)

* KLU in place of the default sparse solver. The kit's setup leaves it off because ngspice does not
* serve every analysis with it, so the settling times were compared with the sparse solver's.
.options klu

.control
set numdgt = 12
* Lists and figures that must outlive an analysis are made before the first one or kept in shell variables.
compose first values 0 255 0 255 127 128 0 255 0 255 0 255
compose last values 255 0 128 127 128 127 136 119 120 135 8 247
let n = 0
let k = 0
let a = 0
let b = 0

* The start and final values and the LSB come from operating points at the tolerance of the static deck.
option reltol=1e-7
op
let supply = v(vdd)
set level = "$&supply"
echo "* from, to, 50 % point of the edge in s, OUT at the from code in V, OUT at the to code in V, LSB in V" > settle.txt

* CODES 0 AND 255
foreach code 0 255
  let k = 0
  while k < 8
    let b = $level * (floor($code / 2^k) - 2 * floor($code / 2^(k + 1)))
    set source = "vd$&k"
    alter @{$source}[pwl] = [ 0 $&b 1n $&b ]
    let k = k + 1
  end
  op
  let vout = v(out)
  set out$code = "$&vout"
end
let span = $out255 - $out0
let lsb = span / 255
set lsb = "$&lsb"

let n = 0
while n < 12
  let from = first[n]
  let to = last[n]
  set from = "$&from"
  set to = "$&to"

  * START VALUE
  option reltol=1e-7
  let k = 0
  while k < 8
    let a = $level * (floor($from / 2^k) - 2 * floor($from / 2^(k + 1)))
    set source = "vd$&k"
    alter @{$source}[pwl] = [ 0 $&a 1n $&a ]
    let k = k + 1
  end
  op
  let vout = v(out)
  set start = "$&vout"

  * FINAL VALUE
  let k = 0
  while k < 8
    let b = $level * (floor($to / 2^k) - 2 * floor($to / 2^(k + 1)))
    set source = "vd$&k"
    alter @{$source}[pwl] = [ 0 $&b 1n $&b ]
    let k = k + 1
  end
  op
  let vout = v(out)
  set final = "$&vout"

  * STEP
  option reltol=1e-4
  let k = 0
  while k < 8
    let a = $level * (floor($from / 2^k) - 2 * floor($from / 2^(k + 1)))
    let b = $level * (floor($to / 2^k) - 2 * floor($to / 2^(k + 1)))
    set source = "vd$&k"
    alter @{$source}[pwl] = [ 0 $&a 5n $&a 6n $&b ]
    let k = k + 1
  end
  tran 0.2n 500n 0 1n
  wrdata settle_{$from}_{$to}.dat v(out)
  echo "$from $to 5.5e-9 $start $final $lsb" >> settle.txt
  let n = n + 1
end
.endc
.end
