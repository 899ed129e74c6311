.subckt aegeq_delay a_p a_n x_p x_n xf_p xf_n ntune nb vdd vss

* TUNE LINE
* itune pin range 50 to 400 uA. More itune pulls vc down, which takes the varactors into
* accumulation and lengthens the delay. vc is referenced to vdd so that it tracks H.
xn_tune vc ntune vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u   ; carries itune
xr_tune vdd vc vss rppd w=1u l=15.344u b=0   ; 4 kohm, vc = vdd - 0.2 to vdd - 1.6 V
xc_tune vc vdd cap_cmim w=10u l=10u   ; holds vc against common-mode kick

* STAGE 1
* Every stage has one tail for both emitters, so the sink's drain capacitance sits in the
* common mode and adds no zero. The delay is shaped instead by two emitter capacitors (stages 1
* and 3), whose zeros cancel the fall of the five collector poles up to 5 GHz.
* Self-heating raises the low-frequency gain of the chain by about 1.5 percent, with the 5 ns
* time constant of the npn13G2 thermal network, and so pulls the delay near 0.1 GHz down by about
* 5 ps. xr_x1 and xc_x1 lift the gain above 30 MHz by the same share to cancel it. Note that
* ngspice's AC analysis shows self-heating with the wrong sign, so this network only reads right
* in a transient.
xq1_p0 c1_n a_p e1_p vss npn13G2 Nx=1   ; 0.3 mA a side, two units
xq1_n0 c1_p a_n e1_n vss npn13G2 Nx=1
xq1_p1 c1_n a_p e1_p vss npn13G2 Nx=1
xq1_n1 c1_p a_n e1_n vss npn13G2 Nx=1
xr_e1p e1_p t1 vss rppd w=1u l=4.211u b=0   ; 1.15 kohm a side, gain 0.55 keeps c1 within 0.2 V of a at 1.3 A
xr_e1n e1_n t1 vss rppd w=1u l=4.211u b=0
xn_t1 t1 nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=6   ; 0.6 mA tail
xc_e1 e1_p e1_n cap_cmim w=3u l=3u   ; about 14 fF, zero near 32 ps; 20 fF over-peaked the drawn cell at the ss corners
xr_x1 e1_p m1 vss rhigh w=0.5u l=50.735u b=0   ; 150 kohm, about 1.5 percent of the degeneration
xc_x1 m1 e1_n cap_cmim w=4.69u l=4.69u   ; 33 fF, 5 ns with xr_x1
xr_l1p vdd c1_p vss rppd w=1u l=2.324u b=0   ; 667 ohm, 0.2 V at 0.3 mA puts the collector at H
xv_1p vc c1_p vc vc sg13_lv_pmos w=0.85u l=2u as=0.289p ad=0.289p ps=2.38u pd=2.38u   ; n-well varactor, VGW under 1.5 V, 0.85 um wide so the drawn cell tunes past 53 ps at ff_cold
xr_l1n vdd c1_n vss rppd w=1u l=2.324u b=0
xv_1n vc c1_n vc vc sg13_lv_pmos w=0.85u l=2u as=0.289p ad=0.289p ps=2.38u pd=2.38u

* STAGE 2
xq2_p0 c2_n c1_p e2_p vss npn13G2 Nx=1   ; one unit a side in stages 2 to 4 halves the npn load on c1 to c3, so the drawn cell stays under 47 ps at ss_hot
xq2_n0 c2_p c1_n e2_n vss npn13G2 Nx=1
xr_e2p e2_p t2 vss rppd w=1u l=1.750u b=0   ; 520 ohm a side, gain near one
xr_e2n e2_n t2 vss rppd w=1u l=1.750u b=0
xn_t2 t2 nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=6
xr_l2p vdd c2_p vss rppd w=1u l=2.324u b=0
xv_2p vc c2_p vc vc sg13_lv_pmos w=0.85u l=2u as=0.289p ad=0.289p ps=2.38u pd=2.38u
xr_l2n vdd c2_n vss rppd w=1u l=2.324u b=0
xv_2n vc c2_n vc vc sg13_lv_pmos w=0.85u l=2u as=0.289p ad=0.289p ps=2.38u pd=2.38u

* STAGE 3
xq3_p0 c3_n c2_p e3_p vss npn13G2 Nx=1
xq3_n0 c3_p c2_n e3_n vss npn13G2 Nx=1
xr_e3p e3_p t3 vss rppd w=1u l=1.750u b=0
xr_e3n e3_n t3 vss rppd w=1u l=1.750u b=0
xn_t3 t3 nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=6
xc_e3 e3_p e3_n cap_cmim w=3u l=3u   ; second zero, same size
xr_l3p vdd c3_p vss rppd w=1u l=2.324u b=0
xv_3p vc c3_p vc vc sg13_lv_pmos w=0.85u l=2u as=0.289p ad=0.289p ps=2.38u pd=2.38u
xr_l3n vdd c3_n vss rppd w=1u l=2.324u b=0
xv_3n vc c3_n vc vc sg13_lv_pmos w=0.85u l=2u as=0.289p ad=0.289p ps=2.38u pd=2.38u

* STAGE 4
xq4_p0 c4_n c3_p e4_p vss npn13G2 Nx=1
xq4_n0 c4_p c3_n e4_n vss npn13G2 Nx=1
xr_e4p e4_p t4 vss rppd w=1u l=1.750u b=0
xr_e4n e4_n t4 vss rppd w=1u l=1.750u b=0
xn_t4 t4 nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=6
xr_l4p vdd c4_p vss rppd w=1u l=2.324u b=0
xv_4p vc c4_p vc vc sg13_lv_pmos w=0.85u l=2u as=0.289p ad=0.289p ps=2.38u pd=2.38u
xr_l4n vdd c4_n vss rppd w=1u l=2.324u b=0
xv_4n vc c4_n vc vc sg13_lv_pmos w=0.85u l=2u as=0.289p ad=0.289p ps=2.38u pd=2.38u

* STAGE 5, OUTPUT
* Gain is made up here because stage 1 runs at 0.55, so that no collector falls more than
* 0.2 V under its base at 1.3 A.
xq5_p0 x_n c4_p e5_p vss npn13G2 Nx=1   ; three units a side, less Miller load on c4 than four
xq5_n0 x_p c4_n e5_n vss npn13G2 Nx=1
xq5_p1 x_n c4_p e5_p vss npn13G2 Nx=1
xq5_n1 x_p c4_n e5_n vss npn13G2 Nx=1
xq5_p2 x_n c4_p e5_p vss npn13G2 Nx=1
xq5_n2 x_p c4_n e5_n vss npn13G2 Nx=1
xr_e5p e5_p t5 vss rppd w=2u l=0.695u b=0   ; 125 ohm a side, gain 1.7 into the loads it was sized for; 0.87 under the regressor networks' 750 ohm a side (delay bench, tt)
xr_e5n e5_n t5 vss rppd w=2u l=0.695u b=0
xn_t5 t5 nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=8   ; 0.8 mA tail
xr_l5p vdd x_p vss rppd w=1u l=1.672u b=0   ; 500 ohm, 0.2 V at 0.4 mA
xv_5p vc x_p vc vc sg13_lv_pmos w=0.85u l=2u as=0.289p ad=0.289p ps=2.38u pd=2.38u
xr_l5n vdd x_n vss rppd w=1u l=1.672u b=0
xv_5n vc x_n vc vc sg13_lv_pmos w=0.85u l=2u as=0.289p ad=0.289p ps=2.38u pd=2.38u

* EMITTER FOLLOWERS
* xf sits at M and may drive MOS gates only.
xq_fp vdd x_p xf_p vss npn13G2 Nx=1
xn_fp xf_p nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=1   ; 0.1 mA, monitor output only
xq_fn vdd x_n xf_n vss npn13G2 Nx=1
xn_fn xf_n nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=1
.ends aegeq_delay
