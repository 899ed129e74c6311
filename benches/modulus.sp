aegeq error core: the modulus that the loop converges to, from both zero crossings of e(x_eq)

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iref iref 0 100u
itune itune 0 200u
xbias iref itune nb pb ntune wcm vdd 0 aegeq_bias

* X_EQ DRIVE
* 111 ohm per side at H, as the adder's load resistors drive it
vx x 0 0
bsp sp 0 v = {vdd - 0.2} + v(x)
bsn sn 0 v = {vdd - 0.2} - v(x)
rsp sp y_p 111
rsn sn y_n 111
xcl_p y_p 0 cap_cmim w=5.8u l=5.8u                                  ; 50 fF, as on the lane output
xcl_n y_n 0 cap_cmim w=5.8u l=5.8u

* DEVICE UNDER TEST
xcore y_p y_n e_p e_n nb pb vdd 0 aegeq_errcore

* GRADIENT MULTIPLIER LOADS
* Both regressors at rest at H through the delay cells' output resistance
vr r_s 0 {vdd - 0.2}
rr0p r_s r0p 160
rr0n r_s r0n 160
rr1p r_s r1p 160
rr1n r_s r1n 160
xgrad0 e_p e_n r0p r0n r1p r1n g0p g0n nb pb vdd 0 aegeq_gradmul
xgrad1 e_p e_n r1p r1n r0p r0n g1p g1n nb pb vdd 0 aegeq_gradmul

.control
set num_threads=1
save y_p y_n e_p e_n

* TRANSFER OVER BOTH SIGNS
* e falls through zero at -A, rises at zero and falls again at +A. The CMA drives |x_eq| to the
* mean magnitude of the two outer crossings, so an offset of e that moves them apart cancels.
dc vx -0.14 0.14 0.0005
let xd = v(y_p) - v(y_n)
let ed = v(e_p) - v(e_n)
meas dc x_low find xd when ed=0 fall=1
meas dc x_mid find xd when ed=0 rise=1
meas dc x_high find xd when ed=0 fall=2
let modulus_ratio = (x_high - x_low) / 2 / 0.2
let low_ratio = -x_low / 0.2
let high_ratio = x_high / 0.2
let mid_mv = 1000 * x_mid
if abs(modulus_ratio - 1) < 0.1
  let ok = 1
else
  let ok = 0
end
echo "modulus_ratio = $&modulus_ratio"
echo "low_ratio = $&low_ratio"
echo "high_ratio = $&high_ratio"
echo "mid_mv = $&mid_mv"
echo "ok = $&ok"
rusage all
.endc
.end
