aegeq weight drift: update rate with the error input zeroed, against the full-scale rate

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
iref iref 0 100u
itune itune 0 200u
xbias iref itune nb pb ntune wcm vdd 0 aegeq_bias

* FULL-SCALE ERROR
* The error generator's own peak for x_eq between 0 and A sets the full-scale e of this sample.
vx x 0 0
bsp sp 0 v = {vdd - 0.2} + v(x)
bsn sn 0 v = {vdd - 0.2} - v(x)
rsp sp y_p 111
rsn sn y_n 111
xcore y_p y_n ec_p ec_n nb pb vdd 0 aegeq_errcore

* ERROR AND REGRESSOR DRIVE
* e through the follower's output resistance, r at H through the delay cell's. The other tap's
* regressor rests at H, so full scale is the own regressor alone.
vep es_p 0 1.1
ven es_n 0 1.1
rep es_p e_p 50
ren es_n e_n 50
vrp rs_p 0 {vdd - 0.2}
vrn rs_n 0 {vdd - 0.2}
rr0p rs_p r0_p 160
rr0n rs_n r0_n 160
rr1p rs_p r1_p 160
rr1n rs_n r1_n 160
vrx rx_s 0 {vdd - 0.2}
rx0p rx_s rx0_p 160
rx0n rx_s rx0_n 160
rx1p rx_s rx1_p 160
rx1n rx_s rx1_n 160

* BOTH WEIGHTS
* Outputs held at a copy of wcm, so the source currents are the OTA currents into C_int. A direct
* tie would push both OTAs' output currents into the wcm follower, and the operating point then
* fails at 0 C.
xgrad0 e_p e_n r0_p r0_n rx0_p rx0_n g0_p g0_n nb pb vdd 0 aegeq_gradmul
xgrad1 e_p e_n r1_p r1_n rx1_p rx1_n g1_p g1_n nb pb vdd 0 aegeq_gradmul
xint0 g0_p g0_n w0_p w0_n wcm wcm 0 0 freeze wcm nb pb vdd vdig 0 aegeq_integ
xint1 g1_p g1_n w1_p w1_n wcm wcm 0 0 freeze wcm nb pb vdd vdig 0 aegeq_integ
vfreeze freezes 0 0
rfreeze freezes freeze 1k
ehold hold 0 wcm 0 1
vw0p w0_p hold 0
vw0n w0_n hold 0
vw1p w1_p hold 0
vw1n w1_n hold 0

.control
set num_threads=1

* FULL SCALE AND COMMON MODE OF E
dc vx 0 0.13 0.001
let xd = v(y_p) - v(y_n)
let ed = v(ec_p) - v(ec_n)
meas dc vx_a when xd=0.2
meas dc e_fs max ed from=0 to=vx_a
let e_fs_mv = 1000 * e_fs
echo "e_fs_mv = $&e_fs_mv"
set e_fs = "$&e_fs"
let e_cm = (v(ec_p)[0] + v(ec_n)[0]) / 2
let e_hi = e_cm + $e_fs / 2
let e_lo = e_cm - $e_fs / 2
let r_hi = v(vdd)[0] - 0.1
let r_lo = v(vdd)[0] - 0.3
set e_cm = "$&e_cm"
set e_hi = "$&e_hi"
set e_lo = "$&e_lo"
set r_hi = "$&r_hi"
set r_lo = "$&r_lo"

* RATES
* rate = differential OTA current, e zeroed, with r at zero, +A and -A, then e at full scale and r at +A
alter vep dc = $e_cm
alter ven dc = $e_cm
op
let i0_zero = (i(vw0p) - i(vw0n)) / 2
let i1_zero = (i(vw1p) - i(vw1n)) / 2
set i0_zero = "$&i0_zero"
set i1_zero = "$&i1_zero"
alter vrp dc = $r_hi
alter vrn dc = $r_lo
op
let i0_plus = (i(vw0p) - i(vw0n)) / 2
let i1_plus = (i(vw1p) - i(vw1n)) / 2
set i0_plus = "$&i0_plus"
set i1_plus = "$&i1_plus"
alter vrp dc = $r_lo
alter vrn dc = $r_hi
op
let i0_minus = (i(vw0p) - i(vw0n)) / 2
let i1_minus = (i(vw1p) - i(vw1n)) / 2
set i0_minus = "$&i0_minus"
set i1_minus = "$&i1_minus"
alter vrp dc = $r_hi
alter vrn dc = $r_lo
alter vep dc = $e_hi
alter ven dc = $e_lo
op
let i0_fs = (i(vw0p) - i(vw0n)) / 2
let i1_fs = (i(vw1p) - i(vw1n)) / 2
set i0_fs = "$&i0_fs"
set i1_fs = "$&i1_fs"

let i0_off = max(abs($i0_zero), abs(($i0_plus + $i0_minus) / 2))
let i1_off = max(abs($i1_zero), abs(($i1_plus + $i1_minus) / 2))
let rate0 = 100 * i0_off / abs($i0_fs)
let rate1 = 100 * i1_off / abs($i1_fs)
let rate_pct = max(rate0, rate1)
if rate_pct < 3
  let ok = 1
else
  let ok = 0
end
let fs_ua = 1e6 * min(abs($i0_fs), abs($i1_fs))
let zero_pct = 100 * max(abs($i0_zero) / abs($i0_fs), abs($i1_zero) / abs($i1_fs))
let chop_pct = 100 * max(abs($i0_plus + $i0_minus) / 2 / abs($i0_fs), abs($i1_plus + $i1_minus) / 2 / abs($i1_fs))
echo "full_scale_ua = $&fs_ua"
echo "zero_pct = $&zero_pct"
echo "chop_pct = $&chop_pct"
echo "rate_pct = $&rate_pct"
echo "ok = $&ok"
rusage all
.endc
.end
