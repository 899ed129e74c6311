* aegeq_integ hold: weight steps at freeze and release, and droop while frozen, under a full-scale gradient

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
iref iref 0 100u
itune itune 0 100u
xbias iref itune nb pb ntune wcm vdd 0 aegeq_bias

* GRADIENT
* 0.2 V differential behind the gradient multiplier's 600 ohm loads, its full-scale output at tt
* (0.19 V). One folding node of the OTA is starved at this level, the hardest case for a hold.
vg_p gs_p 0 {vdd - 0.13}
vg_n gs_n 0 {vdd - 0.33}
rg_p gs_p g_p 600
rg_n gs_n g_n 600

* PRESET AND CONTROLS
* The inputs open 300 ns before the preset releases, because the starved folding node of the OTA
* settles over hundreds of nanoseconds at ss_cold, and an unsettled reference reads as an exit step.
* The weight then ramps from about -0.24 V, freeze takes hold near -0.1 V and releases 1 us later.
e_wpp wpp0 0 wcm 0 1
e_wpn wpn0 0 wcm 0 1
vpre_p wpp wpp0 -0.14
vpre_n wpn wpn0 0.14
rpre_p wpp wpre_p 100
rpre_n wpn wpre_n 100
ven1 en1s 0 pwl(0 {vdig} 335n {vdig} 335.05n 0)
ven2 en2s 0 pwl(0 {vdig} 5n {vdig} 5.05n 0)
vfreeze freezes 0 pwl(0 0 335.6n 0 335.65n {vdig} 1335.6n {vdig} 1335.65n 0)
ren1 en1s en1 1k
ren2 en2s en2 1k
rfreeze freezes freeze 1k

* DEVICE UNDER TEST
xdut g_p g_n w_p w_n wpre_p wpre_n en1 en2 freeze wcm nb pb vdd vdig 0 aegeq_integ

* WEIGHT PAIR LOAD
xload d_p d_n w_p w_n o_p o_n nb pb vdd 0 aegeq_tapmul
vdata d_p 0 {vdd-0.2}
rdata d_p d_n 1
xr_op vdd o_p 0 rppd w=2u l=1.27u b=0
xr_on vdd o_n 0 rppd w=2u l=1.27u b=0

.control
set num_threads=1
save w_p w_n xdut.vcp_out xdut.vcp_dump

* FROZEN RUN
* A change takes effect where the output and dump cascode gates cross, because there the PMOS
* pair, which carries the whole gradient current, splits it evenly.
tran 10p 1340n 0 1n
let wd = v(w_p) - v(w_n)
let steer = v(xdut.vcp_out) - v(xdut.vcp_dump)
meas tran t_in when steer=0 rise=1
meas tran t_out when steer=0 fall=1
let t_held = t_in + 5n
let t_early = t_in + 100n
let t_late = t_out - 10n
let t_end = t_out - 0.3n
let t_after = t_out + 2n
meas tran held find wd at=$&t_held
meas tran droop_from find wd at=$&t_early
meas tran droop_to find wd at=$&t_late
meas tran before_out find wd at=$&t_end
meas tran after_out find wd at=$&t_after

* FREE-RUNNING REFERENCE
* The same ramp without freeze. The steps are read against it, so the ramp itself cancels.
alter @vfreeze[pwl] = [ 0 0 1 0 ]
tran 10p 342n 0 1n
let wd = v(w_p) - v(w_n)
let t_ref_after = tran1.t_in + 2n
meas tran ref_in find wd at=$&tran1.t_in
meas tran ref_after find wd at=$&t_ref_after

* FIGURES
* Percent of the 0.3 V full scale. The time to 1% extends the droop rate read over the hold.
let entry_step = tran1.held - ref_in
let exit_step = (tran1.after_out - tran1.before_out) - (ref_after - ref_in)
let droop_rate = (tran1.droop_to - tran1.droop_from) / (tran1.t_late - tran1.t_early)
let entry_step_pct = abs(entry_step) / 0.3 * 100
let exit_step_pct = abs(exit_step) / 0.3 * 100
let droop_pct = abs(droop_rate) * 10n / 0.3 * 100
let droop_1pct_us = 0.003 / abs(droop_rate) * 1e6
let entry_mv = entry_step * 1e3
let exit_mv = exit_step * 1e3
let hold_ns = (tran1.t_out - tran1.t_in) * 1e9
echo "entry_mv = $&entry_mv"
echo "exit_mv = $&exit_mv"
echo "hold_ns = $&hold_ns"
echo "entry_step_pct = $&entry_step_pct"
echo "exit_step_pct = $&exit_step_pct"
echo "droop_pct = $&droop_pct"
echo "droop_1pct_us = $&droop_1pct_us"
rusage all
.endc

.end
