* aegeq_integ OTA: DC gain over the weight swing, loop phase margins, preset and release

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vdd_integ vdd vdd_i 0
vdig vdig 0 {vdig}
iref iref 0 100u
itune itune 0 100u
xbias iref itune nb pb ntune wcm_b vdd 0 aegeq_bias
vwcm wcm wcm_b dc 0 ac 0

* GRADIENT INPUTS
* The servo sets the output level at DC only. Its 1e9 s time constant opens the loop for every AC point.
vgcm gcm 0 {vdd-0.25}
e_gp sp gcm fb 0 0.5
e_gn sn gcm fb 0 -0.5
vin_p sp2 sp dc 0 ac 0.5 pwl(0 0.05 6n 0.05 6.05n 0)
vin_n sn2 sn dc 0 ac 0.5 180 pwl(0 -0.05 6n -0.05 6.05n 0)
rg_p sp2 g_p 300
rg_n sn2 g_n 300
vtgt tgt 0 0
b_wd wd 0 v=v(w_p)-v(w_n)
e_fb fb0 0 tgt wd 1
r_fb fb0 fb 1e6
c_fb fb 0 1e3

* PRESET LEVELS AND ENABLES
e_wpp wpp0 0 wcm_b 0 1
e_wpn wpn0 0 wcm_b 0 1
vpre_p wpp wpp0 dc 0 pwl(0 -0.15 8n -0.15 8.05n 0.15)
vpre_n wpn wpn0 dc 0 pwl(0 0.15 8n 0.15 8.05n -0.15)
rpre_p wpp wpre_p 100
rpre_n wpn wpre_n 100
ven1 en1s 0 dc 0 pwl(0 {vdig} 16n {vdig} 16.05n 0)
ven2 en2s 0 dc 0 pwl(0 0 6n 0 6.05n {vdig} 18n {vdig} 18.05n 0)
ren1 en1s en1 1k
ren2 en2s en2 1k
vfreeze freezes 0 0
rfreeze freezes freeze 1k

* DEVICE UNDER TEST
xdut g_p g_n w_p w_n wpre_p wpre_n en1 en2 freeze wcm nb pb vdd_i vdig 0 aegeq_integ

* WEIGHT PAIR LOAD
xload d_p d_n w_p w_n o_p o_n nb pb vdd 0 aegeq_tapmul
vdata d_p 0 {vdd-0.2}
rdata d_p d_n 1
xr_op vdd o_p 0 rppd w=2u l=1.27u b=0
xr_on vdd o_n 0 rppd w=2u l=1.27u b=0

.control
set num_threads=1
save w_p w_n wd g_p g_n wpp wpn fb wcm vdd_integ#branch

* DC GAIN OVER THE SWING
let gmin = 1e9
foreach level -0.3 -0.15 0 0.15 0.3
  alter vtgt dc = $level
  op
  let idd = -i(vdd_integ)
  let vcm_err = (v(w_p) + v(w_n))/2 - v(wcm)
  let vod_err = v(w_p) - v(w_n) - $level
  echo "op at $level: vod error $&vod_err, cm error $&vcm_err"
  ac lin 1 1 1
  let gain = abs((v(w_p) - v(w_n))/(v(g_p) - v(g_n)))
  if gain < gmin
    let gmin = gain
  end
end
let dc_gain_db = db(gmin)
echo "dc_gain_db = $&dc_gain_db"

* DIFFERENTIAL LOOP GAIN
* The loop is broken at the OTA gates, so the gates' own capacitance is left off the outputs. That only lowers the crossover, so the margin found is the smaller one.
alter vtgt dc = 0
op
let idd_ua = i(vdd_integ)*1e6
let cm_err_mv = ((v(w_p) + v(w_n))/2 - v(wcm))*1e3
echo "idd_ua = $&idd_ua"
echo "cm_err_mv = $&cm_err_mv"
ac dec 100 1 20e9
let loop = (v(w_p) - v(w_n))/(v(g_p) - v(g_n))
let loop_mag = abs(loop)
let loop_ph = cph(loop)*180/pi
meas ac ugf when loop_mag=1 fall=1
meas ac ph_u find loop_ph at=ugf
let pm_deg = 180 + ph_u
let ugf_mhz = ugf/1e6
let p2_ghz = ugf/tan((90 - pm_deg)*pi/180)/1e9
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "p2_ghz = $&p2_ghz"

* COMMON-MODE LOOP GAIN
* wcm enters the loop at the same pairs as the sensed output, so the loop gain is H/(1-H) with H from wcm to the output common mode.
alter vin_p ac = 0
alter vin_n ac = 0
alter vwcm ac = 1
ac dec 100 1 20e9
let hcm = (v(w_p) + v(w_n))/2/v(wcm)
let tcm = hcm/(1 - hcm)
let tcm_mag = abs(tcm)
let tcm_ph = cph(tcm)*180/pi
meas ac cmfb_ugf when tcm_mag=1 fall=1
meas ac cmfb_ph find tcm_ph at=cmfb_ugf
let cmfb_pm_deg = 180 + cmfb_ph
let cmfb_ugf_mhz = cmfb_ugf/1e6
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "cmfb_ugf_mhz = $&cmfb_ugf_mhz"

* PRESET AND RELEASE
* Full drive with the inputs open until 6 ns, a 0.3 V preset step at 8 ns, en1 low at 16 ns and en2 low at 18 ns.
alter e_fb gain = 0
alter vwcm ac = 0
tran 5p 30n
meas tran w_hold find v(w_p) at=5.9n
meas tran pre_hold find v(wpp) at=5.9n
let hold_err_mv = abs(w_hold - pre_hold)*1e3
meas tran w_final find v(w_p) at=15.9n
let off_band = (abs(v(w_p) - w_final) gt 3m) * (time gt 8n) * (time lt 15.9n)
let preset_settle_ns = (vecmax(time*off_band) - 8.025n)*1e9
meas tran wd_before find v(wd) at=15.9n
meas tran wd_after find v(wd) at=26n
let release_step_pct = abs(wd_after - wd_before)/0.3*100
echo "hold_err_mv = $&hold_err_mv"
echo "preset_settle_ns = $&preset_settle_ns"
echo "release_step_pct = $&release_step_pct"
rusage all
.endc

.end
