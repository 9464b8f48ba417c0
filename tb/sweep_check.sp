sweep_check: off leakage and off capacitance by other means than the switch sweep

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff

* LEAKAGE, 32/64 UM AT L = 0.3 UM, FF, 125 C, VDD 1.08 V, SWITCH OFF, NODE 0 V, BUS 1.2 V
vnode node 0 0
vbus bus 0 1.2
vref ref 0 1.2
xn node 0 bus 0 sg13_lv_nmos w=32u l=0.3u ng=16
xp node ref bus ref sg13_lv_pmos w=64u l=0.3u ng=16

.options abstol=1e-15
.temp 125

.control
op
let leak = -i(vnode)
echo "leak_w32_l300_ff_hot_lv_a = $&leak"
.endc
.end
