* dac8 current drawn from VREFH: every carry code, then VDD ramped with VREF present, then VREF ramped without VDD

XDUT VREFH VREFL D7 D6 D5 D4 D3 D2 D1 D0 OUT VDD VSS dac8
XLOAD OUT VSS cap_cmim w=25.8u l=25.8u

VREFH VREFH 0 pwl(0 {vref} 1 {vref})
VREFL VREFL 0 0
VDD VDD 0 pwl(0 {vdd} 1 {vdd})
VSS VSS 0 0

* CODE SOURCES
* The codes 0, 15, 16, 31, 32, ... 240, 255 hold 127 and 128 and every carry. A DC sweep visits them
* with seven points a code, as in the carry deck, and the ramps hold one code by setting VSWEEP.
* The inputs follow VDD, so they stay at VDD levels while it ramps.
.param points = 7
.func bit(c, k) {floor(c / 2**k) - 2 * floor(c / 2**(k + 1))}
.func code(i) {16 * floor((i + 1) / 2) - (i - 2 * floor(i / 2))}
.func ramp(f) {pwl(f, 0,0.44, 1,0.50, 2,0.55, 3,0.60, 4,0.66, 5,0.78, 6,1)}
.func position(s) {floor(s / points + 1e-6)}
.func before(s) {max(position(s) - 1, 0)}
.func level(s, k) {bit(code(before(s)), k) + (bit(code(position(s)), k) - bit(code(before(s)), k)) * ramp(s - points * position(s))}
VSWEEP SWEEP 0 0
BD0 D0 0 V = v(vdd) * level(v(sweep), 0)
BD1 D1 0 V = v(vdd) * level(v(sweep), 1)
BD2 D2 0 V = v(vdd) * level(v(sweep), 2)
BD3 D3 0 V = v(vdd) * level(v(sweep), 3)
BD4 D4 0 V = v(vdd) * level(v(sweep), 4)
BD5 D5 0 V = v(vdd) * level(v(sweep), 5)
BD6 D6 0 V = v(vdd) * level(v(sweep), 6)
BD7 D7 0 V = v(vdd) * level(v(sweep), 7)

.control
set numdgt = 12
op
set fine = 0
if abs(v(vdd)) lt 1e9
  if abs(v(vrefh)) lt 1e9
    let supply = v(vdd)
    let reference = v(vrefh)
    set vdd = "$&supply"
    set vref = "$&reference"
    set fine = 1
  end
end
if $fine = 0
  echo "error: the operating point gave no VDD or VREF"
  quit 1
end

* A comparison with NaN is false and an analysis that fails leaves the last plot in place, so
* every analysis starts from no plot, and the run stops unless each check below is met.
* CODES
destroy all
dc vsweep 0 223 1
set fine = 0
if length(v(sweep)) = 224
  let drawn = -i(vrefh) * 1e6
  if vecmin(abs(drawn) lt 1e9) = 1
    set fine = 1
  end
end
if $fine = 0
  echo "error: the code sweep did not give 224 finite currents"
  quit 1
end
echo "* VREF current in uA: each code with VDD on, then the largest while VDD or VREF ramps at a code" > ramp.txt
let at = drawn[6]
let i = 0
while i < 32
  let value = drawn[7 * i + 6]
  let code = 16 * floor((i + 1) / 2) - (i - 2 * floor(i / 2))
  echo "code $&code $&value" >> ramp.txt
  if value > at
    let at = value
  end
  let i = i + 1
end
set worst = "$&at"
echo "largest at a code: $&at uA"

* VDD RAMP WITH VREF PRESENT
* Position 0, 16 and 31 hold codes 0, 128 and 255.
* The ramps step at most 2 ns. The load's current peak as the switches close lasts some tens of
* nanoseconds, and with ngspice's own 10 ns limit the peak at code 255 read 11 % low at ss_cold.
foreach position 0 16 31
  let s = 7 * $position + 6
  alter vsweep dc = $&s
  alter @vdd[pwl] = [ 0 0 10u $vdd 12u $vdd ]
  destroy all
  tran 10n 12u 0 2n
  set fine = 0
  if time[length(time) - 1] > 11.99e-6
    let drawn = -i(vrefh) * 1e6
    if vecmin(abs(drawn) lt 1e9) = 1
      set fine = 1
    end
  end
  if $fine = 0
    echo "error: the VDD ramp at position $position did not reach 12 us with finite currents"
    quit 1
  end
  let ramped = vecmax(drawn)
  echo "largest while VDD ramps at position $position: $&ramped uA"
  let code = 16 * floor(($position + 1) / 2) - ($position - 2 * floor($position / 2))
  echo "vdd $&code $&ramped" >> ramp.txt
  let largest = $worst
  if ramped > largest
    set worst = "$&ramped"
  end
end

* VREF RAMP WITHOUT VDD
alter vsweep dc = 6
alter @vdd[pwl] = [ 0 0 1 0 ]
alter @vrefh[pwl] = [ 0 0 10u $vref 12u $vref ]
destroy all
tran 10n 12u 0 2n
set fine = 0
if time[length(time) - 1] > 11.99e-6
  let drawn = -i(vrefh) * 1e6
  if vecmin(abs(drawn) lt 1e9) = 1
    set fine = 1
  end
end
if $fine = 0
  echo "error: the VREF ramp did not reach 12 us with finite currents"
  quit 1
end
let ramped = vecmax(drawn)
echo "largest while VREF ramps: $&ramped uA"
echo "vref 0 $&ramped" >> ramp.txt
let largest = $worst
if ramped > largest
  set worst = "$&ramped"
end

echo "iref_max_ua = $worst"
.endc
.end
