aegeq drawn delay cell: trim reach at both ends of the itune pin range, loaded as delay A in the lane
.include ../spice/aegeq_bias.spice
.include ../spice/aegeq_input.spice
.include ../spice/aegeq_adder.spice
.include ../spice/aegeq_gradmul.spice

* A 1 Tohm shunt on every node lets the operating point converge at ff_hot, where Newton, gmin
* and source stepping all fail and the transient start-up never ends. It moves no figure.
.option rshunt=1e12

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iiref iref 0 100u
iitune itune 0 50u
xbias iref itune nb pb ntune wcm vdd 0 aegeq_bias

* SOURCE AND INPUT STAGE
vsp sp 0 dc {vdd - 0.2} ac 0.5
vsn sn 0 dc {vdd - 0.2} ac 0.5 180
rsp sp in_p 50
rsn sn in_n 50
xin in_p in_n x0_p x0_n nb vdd 0 aegeq_input

* TAP MULTIPLIERS AND ADDER, WEIGHTS AT THEIR COMMON MODE
xtm0 x0_p x0_n wcm wcm o_p o_n nb pb vdd 0 aegeq_tapmul
xtm1 x1_p x1_n wcm wcm o_p o_n nb pb vdd 0 aegeq_tapmul
xadd o_p o_n y_p y_n nb vdd 0 aegeq_adder

* CELL UNDER TEST AND ITS LOADS
xdut x0_p x0_n x1_p x1_n x1f_p x1f_n ntune nb vdd 0 aegeq_delay
xnext x1_p x1_n x2_p x2_n x2f_p x2f_n ntune nb vdd 0 aegeq_delay
xcf_p x1f_p 0 cparasitic c=10f
xcf_n x1f_n 0 cparasitic c=10f
xc2_p x2_p 0 cparasitic c=30f
xc2_n x2_n 0 cparasitic c=30f
xgm0 wcm wcm x1_p x1_n x1_p x1_n g0_p g0_n nb pb vdd 0 aegeq_gradmul

.control
set num_threads=1

* FASTEST SETTING
* The delay bench's AC grid, 50 MHz steps from 0.05 to 5.15 GHz, so the centred difference
* reaches both band edges and the mean is taken over 0.1 to 5 GHz.
ac lin 103 0.05e9 5.15e9
let h = (v(x1_p) - v(x1_n)) / (v(x0_p) - v(x0_n))
let gd = -deriv(cph(h)) / (2 * pi)
meas ac gd_fast avg gd from=0.1e9 to=5e9
let gd_fast_ps = gd_fast * 1e12
echo "gd_fast_ps = $&gd_fast_ps"

* SLOWEST SETTING
alter iitune dc=400u
ac lin 103 0.05e9 5.15e9
let h = (v(x1_p) - v(x1_n)) / (v(x0_p) - v(x0_n))
let gd = -deriv(cph(h)) / (2 * pi)
meas ac gd_slow avg gd from=0.1e9 to=5e9
let gd_slow_ps = gd_slow * 1e12
echo "gd_slow_ps = $&gd_slow_ps"
.endc
.end
