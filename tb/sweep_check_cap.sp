sweep_check_cap: off capacitance of an 8/16 um gate at L = 0.13 um by a voltage ramp, tt, 27 C

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27

* SWITCH OFF, A RAMPED 10 MV IN 10 NS AROUND 0 V, B AT 0 V
va a 0 pwl(0 -5m 10n -5m 20n 5m 40n 5m)
vref ref 0 1.2
xn a 0 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
xp a ref 0 ref sg13_lv_pmos w=16u l=0.13u ng=4

.options abstol=1e-15 reltol=1e-5
.control
tran 10p 40n
meas tran i_ramp avg i(va) from=12n to=18n
meas tran i_flat avg i(va) from=30n to=38n
let cap = -(i_ramp - i_flat) / 1e6
echo "cap_off_a_w8_l130_tt_f = $&cap"
.endc
.end
