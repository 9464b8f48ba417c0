* dac8 output noise density at 1 kHz and 100 kHz, codes 128 and 136

XDUT VREFH VREFL D7 D6 D5 D4 D3 D2 D1 D0 OUT VDD VSS dac8
XLOAD OUT VSS cap_cmim w=25.8u l=25.8u
.param vrefl = 0

VREFH VREFH 0 dc {vref} ac 1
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

foreach code 128 136
  let k = 0
  while k < 8
    let bit = $level * (floor($code / 2^k) - 2 * floor($code / 2^(k + 1)))
    let kk = k
    alter vd$&kk dc = $&bit
    let k = k + 1
  end
  noise v(out) vrefh lin 1 1k 1k
  let value = onoise_spectrum * 1e9
  echo "noise_nv_{$code}_1k = $&value"
  noise v(out) vrefh lin 1 100k 100k
  let value = onoise_spectrum * 1e9
  echo "noise_nv_{$code}_100k = $&value"
end
.endc
.end
