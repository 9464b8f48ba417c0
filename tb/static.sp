* dac8 static transfer, all 256 codes
.options reltol=1e-7

XDUT VREFH VREFL D7 D6 D5 D4 D3 D2 D1 D0 OUT VDD VSS dac8
XLOAD OUT VSS cap_cmim w=25.8u l=25.8u

VREFH VREFH 0 {vref}
VREFL VREFL 0 0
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
set numdgt = 12
let code = 0
let level = 0
op
let level = v(vdd)
echo "* code, OUT in V" > static.dat
while code < 256
  let b0 = level * (floor(code / 1) - 2 * floor(code / 2))
  let b1 = level * (floor(code / 2) - 2 * floor(code / 4))
  let b2 = level * (floor(code / 4) - 2 * floor(code / 8))
  let b3 = level * (floor(code / 8) - 2 * floor(code / 16))
  let b4 = level * (floor(code / 16) - 2 * floor(code / 32))
  let b5 = level * (floor(code / 32) - 2 * floor(code / 64))
  let b6 = level * (floor(code / 64) - 2 * floor(code / 128))
  let b7 = level * (floor(code / 128) - 2 * floor(code / 256))
  alter vd0 dc = $&b0
  alter vd1 dc = $&b1
  alter vd2 dc = $&b2
  alter vd3 dc = $&b3
  alter vd4 dc = $&b4
  alter vd5 dc = $&b5
  alter vd6 dc = $&b6
  alter vd7 dc = $&b7
  op
  let vout = v(out)
  echo "$&code $&vout" >> static.dat
  let code = code + 1
end
.endc
.end
