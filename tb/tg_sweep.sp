tg_sweep: on-resistance, off leakage, off conductance and capacitance of one transmission gate

.include header.spice
.include dut.spice

* The off currents are near the default abstol of 1 pA, which moved the leakage by up to 20 %.
* A 0.1 fA abstol changes no figure by more than 0.02 % from this one.
.options abstol=1e-15

* BIAS
vgn_on gn_on 0 {vdd}
vgp_on gp_on 0 0
vgn_off gn_off 0 0
vgp_off gp_off 0 {vref}
vnw nw 0 {vref}
vss vss 0 0

* RON, 1 MV ACROSS
vsig sig 0 0
va_on a_on sig 0.5m
vb_on b_on sig -0.5m
xon a_on b_on gn_on gp_on nw vss dut

* GOFF, 10 MV ACROSS EACH WAY
va_fwd a_fwd sig 5m
vb_fwd b_fwd sig -5m
xfwd a_fwd b_fwd gn_off gp_off nw vss dut
va_rev a_rev sig -5m
vb_rev b_rev sig 5m
xrev a_rev b_rev gn_off gp_off nw vss dut

* LEAKAGE
va_leak a_leak 0 0
vb_leak b_leak 0 0
xleak a_leak b_leak gn_off gp_off nw vss dut

* CAPACITANCE
vlevel level 0 0
vc_on c_on level 0 ac 1
xcap_on c_on c_on gn_on gp_on nw vss dut
vc_a c_a level 0 ac 1
xcap_a c_a level gn_off gp_off nw vss dut
vc_b c_b level 0 ac 1
xcap_b level c_b gn_off gp_off nw vss dut

.control
set wr_singlescale
setplot const
let vref = @vnw[dc]

* SIGNAL SWEEP
* Each stop is half a step past vref, so the last point is kept whatever the rounding.
let step = vref/48
let stop = vref + step/2
dc vsig 0 $&stop $&step
let ron = 1m/abs(va_on#branch)
let goff = ((-va_fwd#branch) - (-va_rev#branch))/20m
wrdata sweep.dat v(sig) ron goff

* LEAKAGE TABLE
let coarse = vref/16
let coarse_stop = vref + coarse/2
dc vb_leak 0 $&coarse_stop $&coarse va_leak 0 $&coarse_stop $&coarse
let leak = -va_leak#branch
wrdata leak.dat v(a_leak) v(b_leak) leak

* CAPACITANCE AT 1 MHZ
set appendwrite
setplot const
let index = 0
while index < 13
  let level = index*vref/12
  alter vlevel dc = $&level
  ac lin 1 1meg 1meg
  let omega = 2*pi*real(frequency)
  let level_out = 0*omega + const.level
  let cap_on = imag(-vc_on#branch)/omega
  let cap_off_a = imag(-vc_a#branch)/omega
  let cap_off_b = imag(-vc_b#branch)/omega
  wrdata cap.dat level_out cap_on cap_off_a cap_off_b
  setplot const
  let index = index + 1
end
.endc

.end
