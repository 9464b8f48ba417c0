vrefl_lift: transmission-gate on-resistance at ss, VDD 1.08 V, -40 C, against the coarse node voltages

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.temp -40

* SUPPLIES
vvdd vdd 0 1.08
vvrefh vrefh 0 1.2
vsig mid 0 0

* 8/16 UM AT L = 0.13 UM
* The switch sits between mid + 0.5 mV and mid - 0.5 mV, so 1 mV lies across it.
vsmall_top small_a mid 0.5m
vsmall_bot mid small_b 0.5m
xsmall_n small_a vdd small_b 0 sg13_lv_nmos w=8u l=0.13u ng=4
xsmall_p small_a 0 small_b vrefh sg13_lv_pmos w=16u l=0.13u ng=4

* 32/64 UM AT L = 0.3 UM
vlong_top long_a mid 0.5m
vlong_bot mid long_b 0.5m
xlong_n long_a vdd long_b 0 sg13_lv_nmos w=32u l=0.3u ng=16
xlong_p long_a 0 long_b vrefh sg13_lv_pmos w=64u l=0.3u ng=16

.control
* carry figures of the case under test
let r_coarse = 750
let r_fine = 4000
let r_end = 1300

* SWEEP, 25 MV STEPS
dc vsig 0 1.2001 0.025
let v_signal = v(mid)
let ron = 1m/abs(vsmall_top#branch)
let ron_long = 1m/abs(vlong_top#branch)
let n = 0
while n < length(ron)
  let mv = floor(1000*v_signal[n] + 0.5)
  let ohm = floor(ron[n] + 0.5)
  echo "ron_ohm_sweep_mv$&mv = $&ohm"
  let n = n + 1
end

* PEAK
let ron_peak = vecmax(ron)
let n = 0
while n < length(ron)
  if ron[n] = ron_peak
    let peak_mv = floor(1000*v_signal[n] + 0.5)
    let long_at_peak = ron_long[n]
  end
  if ron_long[n] = vecmax(ron_long)
    let long_peak_mv = floor(1000*v_signal[n] + 0.5)
  end
  let n = n + 1
end
let long_peak = vecmax(ron_long)
echo "ron_peak_ohm = $&ron_peak"
echo "ron_peak_mv = $&peak_mv"
echo "ron_l030_at_peak_ohm = $&long_at_peak"
echo "ron_l030_peak_ohm = $&long_peak"
echo "ron_l030_peak_mv = $&long_peak_mv"

* NODES, VREFL = 0
dc vsig 0 1.2001 0.075
let ron = 1m/abs(vsmall_top#branch)
let k = 0
while k < length(ron)
  let ohm = floor(ron[k] + 0.5)
  echo "ron_ohm_vrefl0_k$&k = $&ohm"
  let k = k + 1
end

* NODES, VREFL = 0.3 V
dc vsig 0.3 1.2001 0.05625
let ron = 1m/abs(vsmall_top#branch)
let ron_long = 1m/abs(vlong_top#branch)
let k = 0
while k < length(ron)
  let ohm = floor(ron[k] + 0.5)
  echo "ron_ohm_vrefl300_k$&k = $&ohm"
  let k = k + 1
end
let long_k4 = ron_long[4]
let long_k5 = ron_long[5]
echo "ron_l030_ohm_vrefl300_k4 = $&long_k4"
echo "ron_l030_ohm_vrefl300_k5 = $&long_k5"

* CARRY DNL, 8/16 UM SWITCHES AT NODE K
* The first form is Eq. 13. The second keeps the drop of the fine-string current that a large Ron causes.
let dnl_eq13 = (r_coarse + 2*(ron + r_end))/r_fine - 1
let dnl_full = 16*(r_coarse + 2*(ron + r_end))/(15*r_fine + 2*r_end + 2*ron) - 1
let k = 1
let worst = 0
let worst_k = 0
while k < 16
  let value = dnl_full[k]
  echo "dnl_lsb_vrefl300_k$&k = $&value"
  if dnl_full[k] > worst
    let worst = dnl_full[k]
    let worst_k = k
  end
  let k = k + 1
end
let eq13_k4 = dnl_eq13[4]
let eq13_k5 = dnl_eq13[5]
let eq13_worst = dnl_eq13[worst_k]
echo "dnl_eq13_lsb_vrefl300_k4 = $&eq13_k4"
echo "dnl_eq13_lsb_vrefl300_k5 = $&eq13_k5"
echo "dnl_eq13_lsb_vrefl300_worst = $&eq13_worst"
echo "dnl_lsb_vrefl300_worst = $&worst"
echo "dnl_worst_node = $&worst_k"
.endc

.end
