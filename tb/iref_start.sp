* dac8 VREF current at code 255 while VDD ramps, from the state of the load that the run sets, and on a step from code 0 at full VDD

XDUT VREFH VREFL D7 D6 D5 D4 D3 D2 D1 D0 OUT VDD VSS dac8
XLOAD OUT VSS cap_cmim w=25.8u l=25.8u

VREFH VREFH 0 {vref}
VREFL VREFL 0 0
VDD VDD 0 pwl(0 {vdd} 1 {vdd})
VSS VSS 0 0

* CODE SOURCES
* Every bit follows VDD times BITS, so the inputs stay at VDD levels while it ramps. The first
* operating point is taken at code 0, because at code 255 it found no solution at ff_cold.
VBITS BITS 0 pwl(0 0 1 0)
BD0 D0 0 V = v(vdd) * v(bits)
BD1 D1 0 V = v(vdd) * v(bits)
BD2 D2 0 V = v(vdd) * v(bits)
BD3 D3 0 V = v(vdd) * v(bits)
BD4 D4 0 V = v(vdd) * v(bits)
BD5 D5 0 V = v(vdd) * v(bits)
BD6 D6 0 V = v(vdd) * v(bits)
BD7 D7 0 V = v(vdd) * v(bits)

* Gear integration throughout. After the abrupt step of a discharged load the trapezoidal rule
* rang, and at ss_cold it read the ramp's peak 204 uA at a 2 ns limit against 196 uA with Gear at
* 2 ns and 0.5 ns. The step from code 0 rang between 65 and 112 uA about its mean of 89 uA at
* ss_cold on the design with the 7 um coarse unit.
.options method=gear

.control
set numdgt = 12
op
set fine = 0
if abs(v(vdd)) lt 1e9
  let supply = v(vdd)
  set vdd = "$&supply"
  set fine = 1
end
if $fine = 0
  echo "error: the operating point gave no VDD"
  quit 1
end

* VDD RAMP AT CODE 255
* The operating point at VDD = 0 V starts OUT where the run's .ic holds it, or at the balance of
* leakage when there is none. The ramp steps at most 2 ns, as in the iref bench. The excess charge
* is the integral of the current above its last value.
alter @vbits[pwl] = [ 0 1 1 1 ]
alter @vdd[pwl] = [ 0 0 10u $vdd 12u $vdd ]
destroy all
tran 10n 12u 0 2n
set fine = 0
if time[length(time) - 1] > 11.99e-6
  let drawn = -i(vrefh) * 1e6
  if vecmin(abs(drawn) lt 1e9) = 1
    if abs(v(out)[0]) lt 1e9
      set fine = 1
    end
  end
end
if $fine = 0
  echo "error: the VDD ramp did not reach 12 us with finite currents"
  quit 1
end
let last = length(drawn) - 1
let final = drawn[last]
let excess = integ(drawn - final) * 1e6
let start = v(out)[0]
let peak = vecmax(drawn)
let charge = excess[last]
echo "out_start_v = $&start"
echo "ramp_peak_ua = $&peak"
echo "ramp_final_ua = $&final"
echo "ramp_excess_pc = $&charge"

* STEP FROM CODE 0 TO 255 AT FULL VDD
* OUT settles at code 0 long before the edge at 1 us, whatever the .ic held it at.
alter @vdd[pwl] = [ 0 $vdd 1 $vdd ]
alter @vbits[pwl] = [ 0 0 1u 0 1.001u 1 4u 1 ]
destroy all
tran 1n 4u
set fine = 0
if time[length(time) - 1] > 3.99e-6
  let drawn = -i(vrefh) * 1e6
  if vecmin(abs(drawn) lt 1e9) = 1
    set fine = 1
  end
end
if $fine = 0
  echo "error: the code step did not reach 4 us with finite currents"
  quit 1
end
let after = time gt 1u
let last = length(drawn) - 1
let final = drawn[last]
let excess = integ((drawn - final) * after) * 1e6
let peak = vecmax(drawn * after)
let charge = excess[last]
echo "step_peak_ua = $&peak"
echo "step_final_ua = $&final"
echo "step_excess_pc = $&charge"
.endc
.end
