aegeq tap multiplier transfer, DC
.include ../spice/aegeq_input.spice
.include ../spice/aegeq_tapmul.spice
.include ../spice/aegeq_adder.spice
.include ../spice/aegeq_bias.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iiref iref 0 100u
iitune itune 0 200u
xbias iref itune nb pb ntune wcm vdd 0 aegeq_bias

* PIN DRIVE
* 50 ohm sources DC coupled at H, the open-circuit swing twice the received one
vx x 0 0
bsp sp 0 v = {vdd - 0.2} + v(x)
bsn sn 0 v = {vdd - 0.2} - v(x)
rsp sp in_p 50
rsn sn in_n 50
xin in_p in_n x0_p x0_n nb vdd 0 aegeq_input

* WEIGHTS
* Tap 0 swept, tap 1 held balanced; weights ride on wcm as the integrators' outputs do
.param dw=0
vw0p w0p wcm {dw/2}
vw0n wcm w0n {dw/2}
vw1p w1p wcm 0
vw1n w1n wcm 0

* TAPS AND ADDER
xtap0 x0_p x0_n w0p w0n o_p o_n nb pb vdd 0 aegeq_tapmul
xtap1 x0_p x0_n w1p w1n o_p o_n nb pb vdd 0 aegeq_tapmul
xadd o_p o_n y_p y_n nb vdd 0 aegeq_adder

* OUTPUT LOAD
* Next stage as in the lane: one tap multiplier data input and 50 fF per side
xload y_p y_n w1p w1n lo_p lo_n nb pb vdd 0 aegeq_tapmul
rlo_p vdd lo_p 200
rlo_n vdd lo_n 200
cyp y_p 0 50f
cyn y_n 0 50f

.control
set wr_singlescale
set wr_vecnames
foreach dwv -0.3 -0.225 -0.15 -0.075 0 0.075 0.15 0.225 0.3
  alterparam dw = $dwv
  reset
  dc vx -0.26 0.26 0.01
  let xd = v(in_p) - v(in_n)
  let x0d = v(x0_p) - v(x0_n)
  let od = v(o_p) - v(o_n)
  let yd = v(y_p) - v(y_n)
  wrdata tapmul_dw_$dwv xd x0d od yd
end
rusage all
.endc
.end
