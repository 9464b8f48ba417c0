* dac8 output noise density at 1 kHz, mid-scale and the highest-impedance codes beside it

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
* Figures that must outlive an analysis are kept in shell variables, because each analysis opens a new plot.
op
set fine = 0
if abs(v(vdd)) lt 1e9
  let supply = v(vdd)
  set level = "$&supply"
  set fine = 1
end
if $fine = 0
  echo "error: the operating point gave no VDD"
  quit 1
end

* A comparison with NaN is false and a noise analysis that fails leaves the last plot in place, so
* each analysis starts from no plot, and the run stops unless every code gives a finite density.
set first = 1
foreach code 128 119 120 135 136
  let k = 0
  while k < 8
    let bit = $level * (floor($code / 2^k) - 2 * floor($code / 2^(k + 1)))
    let kk = k
    alter vd$&kk dc = $&bit
    let k = k + 1
  end
  destroy all
  noise v(out) vrefh lin 1 1k 1k
  set fine = 0
  if length(onoise_spectrum) = 1
    let value = onoise_spectrum * 1e9
    if abs(value) lt 1e9
      set fine = 1
    end
  end
  if $fine = 0
    echo "error: the noise analysis at code $code gave no finite density"
    quit 1
  end
  echo "code $code: $&value nV/rtHz at 1 kHz"
  if $first = 1
    set worst = "$&value"
    set first = 0
  end
  let largest = $worst
  if value > largest
    set worst = "$&value"
  end
end
echo "vn_1k_nv = $worst"
.endc
.end
