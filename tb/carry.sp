* dac8 major-carry steps, codes 0, 255 and each 16k-1 and 16k
* One DC sweep visits 0, 15, 16, 31, 32, ... 240, 255, and every bit that changes between two codes
* passes through the same seven points as in the static deck. OUT is read at the last point of each code.

XDUT VREFH VREFL D7 D6 D5 D4 D3 D2 D1 D0 OUT VDD VSS dac8
XLOAD OUT VSS cap_cmim w=25.8u l=25.8u
.param vrefl = 0

VREFH VREFH 0 {vref}
VREFL VREFL 0 {vrefl}
VDD VDD 0 {vdd}
VSS VSS 0 0

* CODE SOURCES
* Seven sweep points a code over 32 codes, so the sweep ends at 7 * 32 - 1 and code i is read at point 7 * i + 6.
.param points = 7
.func bit(c, k) {floor(c / 2**k) - 2 * floor(c / 2**(k + 1))}
.func code(i) {16 * floor((i + 1) / 2) - (i - 2 * floor(i / 2))}
.func ramp(f) {pwl(f, 0,0.44, 1,0.50, 2,0.55, 3,0.60, 4,0.66, 5,0.78, 6,1)}
.func position(s) {floor(s / points + 1e-6)}
.func before(s) {max(position(s) - 1, 0)}
.func level(s, k) {bit(code(before(s)), k) + (bit(code(position(s)), k) - bit(code(before(s)), k)) * ramp(s - points * position(s))}
VSWEEP SWEEP 0 0
BD0 D0 0 V = {vdd} * level(v(sweep), 0)
BD1 D1 0 V = {vdd} * level(v(sweep), 1)
BD2 D2 0 V = {vdd} * level(v(sweep), 2)
BD3 D3 0 V = {vdd} * level(v(sweep), 3)
BD4 D4 0 V = {vdd} * level(v(sweep), 4)
BD5 D5 0 V = {vdd} * level(v(sweep), 5)
BD6 D6 0 V = {vdd} * level(v(sweep), 6)
BD7 D7 0 V = {vdd} * level(v(sweep), 7)

.options reltol=1e-7
* KLU in place of the default sparse solver. The kit's setup leaves it off because ngspice does not
* serve every analysis with it, so OUT was compared with the sparse solver's.
.options klu

.control
set numdgt = 12
* Only OUT is saved, because the loop below is slow over a plot that holds every node.
save out
dc vsweep 0 223 1
let vout = v(out)

* OUT AT EACH CODE
echo "* code, OUT in V" > carry.dat
let i = 0
while i < 32
  let c = 16 * floor((i + 1) / 2) - (i - 2 * floor(i / 2))
  let value = vout[7 * i + 6]
  echo "$&c $&value" >> carry.dat
  let i = i + 1
end
.endc
.end
