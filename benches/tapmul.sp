aegeq tap multiplier transfer, DC and AC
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
vx x 0 dc 0 ac 1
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
* The quads' current enters the adder through its common loads, so each block's own current is
* read where it leaves, at its vss pin.
xtap0 x0_p x0_n w0p w0n o_p o_n nb pb vdd vss_t0 aegeq_tapmul
xtap1 x0_p x0_n w1p w1n o_p o_n nb pb vdd vss_t1 aegeq_tapmul
xadd o_p o_n y_p y_n nb vdd vss_add aegeq_adder
* The adder's offset loop would null the swept input, so it is held at no correction.
voffset_hold xadd.oc xadd.od 0
vm_t0 vss_t0 0 0
vm_t1 vss_t1 0 0
vm_add vss_add 0 0

* OUTPUT LOAD
* Next stage as in the lane: one tap multiplier data input and 50 fF per side
xload y_p y_n w1p w1n lo_p lo_n nb pb vdd 0 aegeq_tapmul
rlo_p vdd lo_p 200
rlo_n vdd lo_n 200
cyp y_p 0 50f
cyn y_n 0 50f

.control
set num_threads=1
set wr_singlescale
foreach dwv -0.3 -0.225 -0.15 -0.075 0 0.075 0.15 0.225 0.3
  alterparam dw = $dwv
  reset

  * STATIC TRANSFER, QUAD LEVELS AND CURRENTS
  * The sweep runs past 1.3 A, because at the low-resistance corners the pins get less than half
  * the open-circuit swing. The post script keeps the points within 1.3 A.
  dc vx -0.3 0.3 0.01
  let xd = v(in_p) - v(in_n)
  let x0d = v(x0_p) - v(x0_n)
  let od = v(o_p) - v(o_n)
  let yd = v(y_p) - v(y_n)
  let op = v(o_p)
  let on = v(o_n)
  let b0p = v(xtap0.b_p)
  let b0n = v(xtap0.b_n)
  let b1p = v(xtap1.b_p)
  let b1n = v(xtap1.b_n)
  let mp = v(xadd.m_p)
  let mn = v(xadd.m_n)
  let yp = v(y_p)
  let yn = v(y_n)
  let iadd = i(vm_add)
  let itap0 = i(vm_t0)
  let itap1 = i(vm_t1)
  set wr_vecnames
  wrdata tapmul_dw_$dwv xd x0d od yd op on b0p b0n b1p b1n mp mn yp yn iadd itap0 itap1

  * X0 TO Y
  ac lin 51 0.4e9 3.1e9
  let path = (v(y_p) - v(y_n)) / (v(x0_p) - v(x0_n))
  unset wr_vecnames
  wrdata tapmul_ac_$dwv path
end
rusage all
.endc
.end
