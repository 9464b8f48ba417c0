* dac8 output resistance from an AC current into OUT at codes 0, 64, 128, 136, 200 and 255

XDUT VREFH VREFL D7 D6 D5 D4 D3 D2 D1 D0 OUT VDD VSS dac8
XLOAD OUT VSS cap_cmim w=25.8u l=25.8u
.param vrefl = 0

* One ampere into OUT at 1 Hz, where the 1 pF load is about 160 GOhm and drops out of |V(OUT)|.
IOUT 0 OUT dc 0 ac 1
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

.control
op
let supply = v(vdd)
set level = "$&supply"

foreach code 0 64 128 136 200 255
  let k = 0
  while k < 8
    let bit = $level * (floor($code / 2^k) - 2 * floor($code / 2^(k + 1)))
    let kk = k
    alter vd$&kk dc = $&bit
    let k = k + 1
  end
  ac lin 1 1 1
  let value = mag(v(out))
  echo "rout_ohm_$code = $&value"
end
.endc
.end
