aegeq error generator: DC transfer, delay from x_eq to e, and timing of its two parts

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vdd_core vdd vdd_c 0
vdd_grad vdd vdd_g 0
iref iref 0 100u
itune itune 0 200u
xbias iref itune nb pb ntune wcm vdd 0 aegeq_bias

* X_EQ DRIVE
* 111 ohm per side at H, as the adder's load resistors drive it. In the transient the data first
* passes two 10.3 ps poles (10 GHz together), near the lane's own band limit at x_eq.
vx x 0 dc 0 ac 1 pwl(
+ 0p 0m  190p 0m  210p 130m  290p 130m  310p 100m  390p 100m
+ 410p -130m  490p -130m  510p 100m  590p 100m  610p 130m  690p 130m
+ 710p -70m  790p -70m  810p -100m  890p -100m  910p -130m  990p -130m
+ 1010p 100m  1090p 100m  1110p 130m  1190p 130m  1210p 30m  1290p 30m
+ 1310p 100m  1390p 100m  1410p -130m  1490p -130m  1510p 100m  1590p 100m
+ 1610p 130m  1690p 130m  1710p -100m  1790p -100m  1810p 130m  1890p 130m
+ 1910p 100m  1990p 100m  2010p -70m  2090p -70m  2110p -30m  2190p -30m
+ 2210p 100m  2290p 100m  2310p 130m  2390p 130m  2410p -130m  2490p -130m
+ 2510p 70m  2590p 70m  2610p -30m  2690p -30m  2710p -70m  2790p -70m
+ 2810p 100m  2890p 100m  2910p 70m  2990p 70m  3010p -30m  3090p -30m
+ 3110p 130m  3190p 130m  3210p 30m  3290p 30m  3310p 100m  3390p 100m
+ 3410p -130m  3490p -130m  3510p 130m  3590p 130m  3610p 100m  3690p 100m
+ 3710p 30m  3790p 30m  3810p -30m  3890p -30m  3910p -70m  3990p -70m
+ 4010p -100m  4090p -100m  4110p -70m  4190p -70m  4210p 100m  4290p 100m
+ 4310p -30m  4390p -30m  4410p 130m  4490p 130m  4510p -30m  4590p -30m
+ 4610p 0m)
rbw1 x xw1 1k
cbw1 xw1 0 10.3f
ebw xb 0 xw1 0 1
rbw2 xb xw2 1k
cbw2 xw2 0 10.3f
bsp sp 0 v = {vdd - 0.2} + v(xw2)
bsn sn 0 v = {vdd - 0.2} - v(xw2)
rsp sp y_p 111
rsn sn y_n 111

* OUTPUT LOAD
xcl_p y_p 0 cap_cmim w=5.8u l=5.8u                                  ; 50 fF, as on the lane output
xcl_n y_n 0 cap_cmim w=5.8u l=5.8u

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
xgrad0 e_p e_n r0p r0n r1p r1n g0p g0n nb pb vdd_g 0 aegeq_gradmul
xgrad1 e_p e_n r1p r1n r0p r0n g1p g1n nb pb vdd_g 0 aegeq_gradmul
xcw_g0p g0p 0 cparasitic c=20f
xcw_g0n g0n 0 cparasitic c=20f
xcw_g1p g1p 0 cparasitic c=20f
xcw_g1n g1n 0 cparasitic c=20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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

* MULTILEVEL DATA
* Levels up to 1.3 A from rest at 0.2 ns, 10 GBd with 20 ps edges, for the timing fit in the post
alter vx dc = 0
tran 1p 4.8n
let yd = v(y_p) - v(y_n)
let ed = v(e_p) - v(e_n)
wrdata errgen_tran yd ed
rusage all
.endc
.end
