rppd_noise: noise density across one rppd fed by an ideal current source, res_typ, 27 C

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27

.param wr=4u lr=5.5u ibias=10u

i1 0 top dc {ibias} ac 1
xr top 0 0 rppd w={wr} l={lr}

.control
setplot const

* POINTS
compose wlist values 4u 4u 4u 0.5u 0.5u 0.5u 4u 0.5u
compose llist values 5.5u 5.5u 5.5u 7.4u 7.4u 7.4u 11u 3.7u
compose ilist values 10u 30u 100u 0.3u 1u 3u 100u 1u

* KIT FLICKER PARAMETERS
let kfn = 4.601e-11
let afn = 1.886
let bfn = 0.9963
let rz = 35                                  $ ohm um, each end
let dw = 0.006                               $ um, added to w by the subcircuit
* r3_cmc uses the NIST 2004 Boltzmann constant, which sits 1 ppm above the 2019 value and shows at the lowest currents.
let fourkt = 4*1.3806505e-23*(27 + 273.15)

* Results are written by index so that they stay in the const plot.
let r = 0
let s1k = 0
let s100k = 0

let n = 0
while n < length(wlist)
  let wnow = wlist[n]
  let lnow = llist[n]
  let inow = ilist[n]
  alterparam wr = $&wnow
  alterparam lr = $&lnow
  alterparam ibias = $&inow
  reset

  op
  let r[0] = v(top)/inow

  noise v(top) i1 dec 1 1k 100k
  setplot previous
  let s1k[0] = onoise_spectrum[0]^2
  let s100k[0] = onoise_spectrum[2]^2
  setplot const

  * THERMAL
  * The 100 kHz point still holds up to 1.5 % of 1/f noise, so the white part is fitted from both points with bfn.
  let a1k = 1e3^(-bfn)
  let a100k = 1e5^(-bfn)
  let white = s100k - a100k*(s1k - s100k)/(a1k - a100k)
  let thermal = fourkt*r

  * FLICKER
  * Only the body carries 1/f noise, so the two end resistances are taken off R.
  let flicker = s1k - thermal
  let wum = wnow*1e6
  let lum = lnow*1e6
  let iua = inow*1e6
  let rbody = r - 2*rz/wum
  let formula = kfn*(inow/(wum + dw))^afn*(wum + dw)/lum*rbody^2*a1k
  let ratio = formula/flicker
  let white_ratio = white/thermal
  let s100k_ratio = s100k/thermal

  let k = n + 1
  echo "w_um_p$&k = $&wum"
  echo "l_um_p$&k = $&lum"
  echo "i_ua_p$&k = $&iua"
  echo "r_ohm_p$&k = $&r"
  echo "sv_1k_p$&k = $&s1k"
  echo "sv_100k_p$&k = $&s100k"
  echo "4ktr_p$&k = $&thermal"
  echo "sv_100k_over_4ktr_p$&k = $&s100k_ratio"
  echo "white_over_4ktr_p$&k = $&white_ratio"
  echo "flicker_1k_p$&k = $&flicker"
  echo "formula_1k_p$&k = $&formula"
  echo "formula_over_flicker_p$&k = $&ratio"
  let n = n + 1
end
.endc

.end
