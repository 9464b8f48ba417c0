* dac8 operating points at codes 0, 128 and 255 for the mid-scale INL of one mismatch sample

XDUT VREFH VREFL D7 D6 D5 D4 D3 D2 D1 D0 OUT VDD VSS dac8
XLOAD OUT VSS cap_cmim w=25.8u l=25.8u
.param vrefl = 0

VREFH VREFH 0 {vref}
VREFL VREFL 0 {vrefl}
VDD VDD 0 {vdd}
VSS VSS 0 0
VD7 D7 0 dc 0
VD6 D6 0 dc 0
VD5 D5 0 dc 0
VD4 D4 0 dc 0
VD3 D3 0 dc 0
VD2 D2 0 dc 0
VD1 D1 0 dc 0
VD0 D0 0 dc 0

.options reltol=1e-7

.control
op
let supply = v(vdd)
set level = "$&supply"
echo "* code, OUT in V" > midscale.dat

foreach code 0 128 255
  let k = 0
  while k < 8
    let bit = $level * (floor($code / 2^k) - 2 * floor($code / 2^(k + 1)))
    let kk = k
    alter vd$&kk dc = $&bit
    let k = k + 1
  end
  op
  let value = v(out)
  echo "$code $&value" >> midscale.dat
end
.endc
.end
