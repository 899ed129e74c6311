aegeq bias start-up: bandgap reference after a 1 us and a 10 ns supply ramp from zero

* SUPPLIES
* The dc values give the operating point that each ramp must reach. The transient starts from every
* node at zero (uic), so a reference stuck at a low current cannot hide behind a solved point.
vdd_s vdd_s 0 dc {vdd} pwl(0 0 1u {vdd})
vdd_f vdd_f 0 dc {vdd} pwl(0 0 10n {vdd})
vbias_s vdd_s vb_s 0
vbias_f vdd_f vb_f 0

* PIN SINKS
* iref and itune come from the chip's own mirrors, which rise with the supply and cannot pull a pin
* below ground.
iiref_s 0 irg_s dc 100u pwl(0 0 1u 100u)
iiref_f 0 irg_f dc 100u pwl(0 0 10n 100u)
xn_irdio_s irg_s irg_s 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn_irout_s iref_s irg_s 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn_irdio_f irg_f irg_f 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn_irout_f iref_f irg_f 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
iitune_s 0 itg_s dc 200u pwl(0 0 1u 200u)
iitune_f 0 itg_f dc 200u pwl(0 0 10n 200u)
xn_itdio_s itg_s itg_s 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn_itout_s itune_s itg_s 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn_itdio_f itg_f itg_f 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn_itout_f itune_f itg_f 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* DEVICES UNDER TEST
xb_s iref_s itune_s nb_s pb_s ntune_s wcm_s vb_s 0 aegeq_bias
xb_f iref_f itune_f nb_f pb_f ntune_f wcm_f vb_f 0 aegeq_bias

* LANE LOADS
* The gate area of every nb and pb copy in the lane, as 347 unit NMOS and 45 unit PMOS with their
* drains on their sources, so that the lines see the gates without carrying the lane's current.
xn_load_s 0 nb_s 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u m=347
xp_load_s vdd_s pb_s vdd_s vdd_s sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u m=45
xn_load_f 0 nb_f 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u m=347
xp_load_f vdd_f pb_f vdd_f vdd_f sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u m=45
xcw_wcm_s wcm_s 0 cparasitic c=2p
xcw_wcm_f wcm_f 0 cparasitic c=2p

* UNIT PROBES
* One unit NMOS and one unit PMOS with their drains held at their own gate lines, so each carries
* the current of its line's diode.
xn_unit_s nd_s nb_s 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
en_unit_s nf_s 0 nb_s 0 1
vn_unit_s nf_s nd_s 0
xp_unit_s pd_s pb_s vdd_s vdd_s sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u
ep_unit_s pf_s 0 pb_s 0 1
vp_unit_s pd_s pf_s 0
xn_unit_f nd_f nb_f 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
en_unit_f nf_f 0 nb_f 0 1
vn_unit_f nf_f nd_f 0
xp_unit_f pd_f pb_f vdd_f vdd_f sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u
ep_unit_f pf_f 0 pb_f 0 1
vp_unit_f pd_f pf_f 0

.control
set num_threads=1
save xb_s.bg xb_f.bg xb_s.ca xb_s.e xb_s.cb xb_s.eb xb_s.hwcm wcm_s vn_unit_s#branch vn_unit_f#branch vp_unit_s#branch
+ vp_unit_f#branch vbias_s#branch

* DC LEVELS
* Each copy has its own mismatch draw, so each ramp is held to the operating point of its own copy.
op
let vbg_v = v(xb_s.bg)
let unit_ua = 1e6 * i(vn_unit_s)
let pb_ua = 1e6 * i(vp_unit_s)
let bias_ma = 1000 * i(vbias_s)
let vce_a = v(xb_s.ca) - v(xb_s.e)
let vce_b = v(xb_s.cb) - v(xb_s.eb)
let vce_f = v(xb_s.hwcm) - v(wcm_s)
let vce_ab = vce_a * (vce_a ge vce_b) + vce_b * (vce_b gt vce_a)
let vce_max_v = vce_ab * (vce_ab ge vce_f) + vce_f * (vce_f gt vce_ab)
let vbg_f = v(xb_f.bg)
let unit_f = 1e6 * i(vn_unit_f)
let pb_f = 1e6 * i(vp_unit_f)
echo "vbg_v = $&vbg_v"
echo "unit_ua = $&unit_ua"
echo "pb_ua = $&pb_ua"
echo "bias_ma = $&bias_ma"
echo "vce_max_v = $&vce_max_v"
set vbg_dc_s = "$&vbg_v"
set unit_dc_s = "$&unit_ua"
set pb_dc_s = "$&pb_ua"
set vbg_dc_f = "$&vbg_f"
set unit_dc_f = "$&unit_f"
set pb_dc_f = "$&pb_f"

* RAMPS
tran 2n 4u uic
meas tran vbg_slow avg v(xb_s.bg) from=3.5u to=4u
meas tran vbg_fast avg v(xb_f.bg) from=3.5u to=4u
meas tran unit_slow avg i(vn_unit_s) from=3.5u to=4u
meas tran unit_fast avg i(vn_unit_f) from=3.5u to=4u
meas tran pb_slow avg i(vp_unit_s) from=3.5u to=4u
meas tran pb_fast avg i(vp_unit_f) from=3.5u to=4u

* SETTLING
* Last time that each reference sits more than 1 percent from its dc level
let off_slow = abs(v(xb_s.bg) - $vbg_dc_s) gt 0.01 * $vbg_dc_s
let off_fast = abs(v(xb_f.bg) - $vbg_dc_f) gt 0.01 * $vbg_dc_f
let settle_slow_us = 1e6 * vecmax(time * off_slow)
let settle_fast_us = 1e6 * vecmax(time * off_fast)

* VERDICT
* The dc levels must themselves be running references, so that a zero-current operating point fails.
let sane_s = ($vbg_dc_s gt 0.9) * ($vbg_dc_s lt 1.2) * ($unit_dc_s gt 80) * ($unit_dc_s lt 125)
let sane_f = ($vbg_dc_f gt 0.9) * ($vbg_dc_f lt 1.2) * ($unit_dc_f gt 80) * ($unit_dc_f lt 125)
let near_slow = (abs(vbg_slow / $vbg_dc_s - 1) lt 0.01) * (abs(1e6 * unit_slow / $unit_dc_s - 1) lt 0.02)
+ * (abs(1e6 * pb_slow / $pb_dc_s - 1) lt 0.02)
let near_fast = (abs(vbg_fast / $vbg_dc_f - 1) lt 0.01) * (abs(1e6 * unit_fast / $unit_dc_f - 1) lt 0.02)
+ * (abs(1e6 * pb_fast / $pb_dc_f - 1) lt 0.02)
let started = sane_s * sane_f * near_slow * near_fast
let unit_slow_ua = 1e6 * unit_slow
let unit_fast_ua = 1e6 * unit_fast
echo "started = $&started"
echo "unit_slow_ua = $&unit_slow_ua"
echo "unit_fast_ua = $&unit_fast_ua"
echo "settle_slow_us = $&settle_slow_us"
echo "settle_fast_us = $&settle_fast_us"
rusage all
.endc
.end
