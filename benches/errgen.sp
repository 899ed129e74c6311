aegeq error generator: DC transfer and delay from x_eq to e

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vdd_core vdd vdd_c 0
vdd_grad vdd vdd_g 0
iref iref 0 100u
itune itune 0 200u
xbias iref itune nb pb ntune wcm vdd 0 aegeq_bias

* X_EQ DRIVE
* 80 ohm per side at H, as the adder's load resistors drive it
vx x 0 dc 0 ac 1
bsp sp 0 v = {vdd - 0.2} + v(x)
bsn sn 0 v = {vdd - 0.2} - v(x)
rsp sp y_p 80
rsn sn y_n 80

* DEVICE UNDER TEST
xcore y_p y_n e_p e_n nb pb vdd_c 0 aegeq_errcore

* GRADIENT MULTIPLIER LOADS
* Regressors at H through the delay cells' output resistance, one at +A and one at zero
vr0p r0p_s 0 {vdd - 0.1}
vr0n r0n_s 0 {vdd - 0.3}
vr1 r1_s 0 {vdd - 0.2}
rr0p r0p_s r0p 160
rr0n r0n_s r0n 160
rr1p r1_s r1p 160
rr1n r1_s r1n 160
xgrad0 e_p e_n r0p r0n g0p g0n nb pb vdd_g 0 aegeq_gradmul
xgrad1 e_p e_n r1p r1n g1p g1n nb pb vdd_g 0 aegeq_gradmul
xcw_g0p g0p 0 cparasitic c=20f
xcw_g0n g0n 0 cparasitic c=20f
xcw_g1p g1p 0 cparasitic c=20f
xcw_g1n g1n 0 cparasitic c=20f

.control
set num_threads=1
save y_p y_n e_p e_n g0p g0n vdd_core#branch vdd_grad#branch

* TRANSFER
dc vx 0 0.14 0.0005
let xd = v(y_p) - v(y_n)
let ed = v(e_p) - v(e_n)
let gd0 = v(g0p) - v(g0n)
meas dc x_cross find xd when ed=0 fall=1
meas dc vx_a when xd=0.2
meas dc e_peak max ed from=0 to=vx_a
meas dc g_peak max gd0 from=0 to=vx_a
let zero_cross_ratio = x_cross / 0.2
let e_peak_mv = 1000 * e_peak
let g_peak_mv = 1000 * g_peak
let vx_half = vx_a / 2
set vx_half = "$&vx_half"
echo "zero_cross_ratio = $&zero_cross_ratio"
echo "e_peak_mv = $&e_peak_mv"
echo "g_full_scale_mv = $&g_peak_mv"

* SUPPLY CURRENT AT REST
alter vx dc = 0
op
let errcore_ma = 1000 * i(vdd_core)
let gradmul_ma = 500 * i(vdd_grad)
let e_cm_v = (v(e_p) + v(e_n)) / 2
echo "errcore_ma = $&errcore_ma"
echo "gradmul_ma = $&gradmul_ma"
echo "e_cm_v = $&e_cm_v"

* DELAY AT HALF AMPLITUDE
* At x_eq = A/2 both the squarer and the data path carry signal.
alter vx dc = $vx_half
ac lin 50 0.1g 5g
let phase = cph((v(e_p) - v(e_n)) / (v(y_p) - v(y_n)))
let delay = -deriv(phase) / (2 * pi)
meas ac delay_mean avg delay from=0.2g to=3g
let errgen_delay_ps = 1e12 * delay_mean
echo "errgen_delay_ps = $&errgen_delay_ps"
rusage all
.endc
.end
