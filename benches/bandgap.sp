aegeq bandgap amplifier: loop gain and phase margin from two closed-loop impedances

* SUPPLIES AND PINS
vdd vdd 0 {vdd}
iiref 0 irg dc 100u
xn_irdio irg irg 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn_irout iref irg 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
iitune 0 itune dc 200u

* DEVICE UNDER TEST
xb iref itune nb pb ntune wcm vdd 0 aegeq_bias

* LANE LOADS
* The gate area of every nb and pb copy in the lane, as in the start-up bench
xn_load 0 nb 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u m=347
xp_load vdd pb vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u m=45
xcw_wcm wcm 0 cparasitic c=2p

* INJECTION AND LOOP KILL
* A test current enters the amplifier's output g. The second AC run puts 1 F on both amplifier
* inputs, which holds them still without moving the operating point, so the amplifier's
* transconductance sees no signal. By Blackman's formula the loop gain is then the ratio of the
* two impedances at g, less one.
iinj 0 xb.g dc 0 ac 1
ckill_a xb.ca 0 1e-18
ckill_b xb.cb 0 1e-18

.control
set num_threads=1
save xb.g xb.bg xb.ca xb.cb

op
let vbg_v = v(xb.bg)
echo "vbg_v = $&vbg_v"

ac dec 50 1e3 10e9
let z_closed = v(xb.g)
alter ckill_a c = 1
alter ckill_b c = 1
ac dec 50 1e3 10e9
let z_open = v(xb.g)
let loop = z_open / ac1.z_closed - 1
let loop_mag = abs(loop)
let loop_ph = cph(loop) * 180 / pi
let loop_db = db(loop)
meas ac dc_gain_db find loop_db at=1e3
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
