aegeq adder offset loop: residual offset of x_eq and the loop's phase margin

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iiref iref 0 100u
iitune itune 0 200u
xbias iref itune nb pb ntune wcm vdd 0 aegeq_bias

* INPUT AT REST
* 50 ohm sources at H, as the lane's pins see them between symbols of balanced data
vsp sp 0 {vdd - 0.2}
vsn sn 0 {vdd - 0.2}
rsp sp in_p 50
rsn sn in_n 50
xin in_p in_n x0_p x0_n nb vdd 0 aegeq_input

* WEIGHTS NEAR THEIR CONVERGED VALUES AT TT
vw0p w0p wcm 0.065
vw0n wcm w0n 0.065
vw1p w1p wcm -0.03
vw1n wcm w1n -0.03

* TAPS, ADDER AND OUTPUT LOAD
* Tap 1 takes x0 too: the offset of the line's later cells is no different in kind, and the loop
* sees only the sum at o.
xtap0 x0_p x0_n w0p w0n o_p o_n nb pb vdd 0 aegeq_tapmul
xtap1 x0_p x0_n w1p w1n o_p o_n nb pb vdd 0 aegeq_tapmul
xadd o_p o_n y_p y_n nb vdd 0 aegeq_adder
xload y_p y_n wcm wcm lo_p lo_n nb pb vdd 0 aegeq_tapmul
rlo_p vdd lo_p 200
rlo_n vdd lo_n 200
cyp y_p 0 50f
cyn y_n 0 50f

* INJECTION AND LOOP KILL
* A test current enters the integrating node oc. The second AC run puts 1 F on both follower
* outputs, which holds the OTA's inputs still without moving the operating point. By Blackman's
* formula the loop gain is then the ratio of the two impedances at oc, less one.
iinj 0 xadd.oc dc 0 ac 1
ckill_p xadd.fo_p 0 1e-18
ckill_n xadd.fo_n 0 1e-18

.control
set num_threads=1
save y_p y_n o_p o_n xadd.oc xadd.od

* RESIDUAL OFFSET
op
let residual_mv = 1000 * (v(y_p) - v(y_n)) / 2
let correction_v = v(xadd.oc) - v(xadd.od)
if abs(residual_mv) < 3
  let ok = 1
else
  let ok = 0
end
echo "residual_mv = $&residual_mv"
echo "correction_v = $&correction_v"
echo "ok = $&ok"

* LOOP GAIN
ac dec 40 1e2 1e10
let z_closed = v(xadd.oc)
alter ckill_p c = 1
alter ckill_n c = 1
ac dec 40 1e2 1e10
let z_open = v(xadd.oc)
let loop = z_open / ac1.z_closed - 1
let loop_mag = abs(loop)
let loop_ph = cph(loop) * 180 / pi
let loop_db = db(loop)
meas ac dc_gain_db find loop_db at=1e2
meas ac ugf when loop_mag=1 fall=1
meas ac ph_u find loop_ph at=ugf
let loop_pm_deg = 180 + ph_u
let ugf_mhz = ugf / 1e6
echo "loop_gain_db = $&dc_gain_db"
echo "loop_pm_deg = $&loop_pm_deg"
echo "ugf_mhz = $&ugf_mhz"
rusage all
.endc
.end
