.subckt aegeq_errcore y_p y_n e_p e_n nb pb vdd vss

* INPUT ATTENUATOR
* Halves x_eq onto the squarer. The capacitors keep the divider flat against the base load. At
* 60 fF the divider fell 3% short at high frequency and recovered over about 150 ps, which gave the
* cubic part a tail, so xc_sp and xc_sn are set from the transient, not from the formula.
xr_sp y_p s_p vss rppd w=1u l=7.43u b=0                                      ; 2 kohm, 0.2 V at 100 uA
xr_sn y_n s_n vss rppd w=1u l=7.43u b=0
xr_hp s_p cm vss rppd w=1u l=7.43u b=0                                       ; shunt halves, ratio 1/2
xr_hn cm s_n vss rppd w=1u l=7.43u b=0
xc_sp y_p s_p cap_cmim w=6.63u l=6.63u                                       ; 66 fF, R1 C1 = (R3/2)(2 C3 + Cp)
xc_sn y_n s_n cap_cmim w=6.63u l=6.63u
xc_h s_p s_n cap_cmim w=3.65u l=3.65u                                        ; 20 fF
xn_sp s_p nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xn_sn s_n nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u

* AMPLITUDE REPLICA
* Taken from the middle of x_eq with unit sinks only, so its common mode equals the squarer's by
* resistor ratio (1527 + 947/2 = 2k) and its input is the squarer's input at x_eq = A. The sinks run
* 5.6 percent above the unit at their 2 V drains, so r_d is 947 ohm for 100 mV.
* xc_rcp and xc_rcn hold the replica's common mode to vdd, which x_eq's common mode follows. Without
* them every step of v_s reached the replica bases through r_v and their base-emitter capacitance,
* and took about 100 ps to leave through the 760 ohm common-mode path.
xr_mp y_p r_p vss rppd w=1u l=5.64u b=0                                      ; 1527 ohm
xr_mn y_n r_p vss rppd w=1u l=5.64u b=0
xr_d r_p r_n vss rppd w=1u l=3.39u b=0                                       ; 947 ohm
xn_rp r_p nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xn_rn r_n nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xc_r r_p r_n cap_cmim w=10u l=10u                                            ; 150 fF, holds the replica still
xc_rcp r_p vdd cap_cmim w=18.3u l=18.3u                                      ; 500 fF
xc_rcn r_n vdd cap_cmim w=18.3u l=18.3u

* SQUARER AND REPLICA PAIRS
* The common-emitter node of each pair sits at VT ln cosh of its input above a fixed level, and r_v
* turns the difference between the two nodes into collector current, so sq = A^2 - x_eq^2 in shape.
* xr_bp and xr_bn delay the squarer by a few ps against its base load, so the cubic part of e lines
* up with the linear part, which also passes the lv pair and the quad emitters. The replica has the
* same resistors, so the base currents drop equally on both sides and the zero crossing stays put.
xr_bp s_p b_p vss rppd w=2u l=1.6u b=0                                       ; 240 ohm
xr_bn s_n b_n vss rppd w=2u l=1.6u b=0
xr_ap r_p a_p vss rppd w=2u l=1.6u b=0
xr_an r_n a_n vss rppd w=2u l=1.6u b=0
xq_s1 sq_p b_p v_s vss npn13G2 Nx=1
xq_s2 sq_p b_p v_s vss npn13G2 Nx=1
xq_s3 sq_p b_p v_s vss npn13G2 Nx=1
xq_s4 sq_p b_p v_s vss npn13G2 Nx=1
xq_s5 sq_p b_n v_s vss npn13G2 Nx=1
xq_s6 sq_p b_n v_s vss npn13G2 Nx=1
xq_s7 sq_p b_n v_s vss npn13G2 Nx=1
xq_s8 sq_p b_n v_s vss npn13G2 Nx=1
xq_r1 sq_n a_p v_r vss npn13G2 Nx=1
xq_r2 sq_n a_p v_r vss npn13G2 Nx=1
xq_r3 sq_n a_p v_r vss npn13G2 Nx=1
xq_r4 sq_n a_p v_r vss npn13G2 Nx=1
xq_r5 sq_n a_n v_r vss npn13G2 Nx=1
xq_r6 sq_n a_n v_r vss npn13G2 Nx=1
xq_r7 sq_n a_n v_r vss npn13G2 Nx=1
xq_r8 sq_n a_n v_r vss npn13G2 Nx=1
xr_v v_s v_r vss rppd w=2u l=1.27u b=0                                       ; 200 ohm
xc_v v_s v_r cap_cmim w=10u l=10u                                            ; 150 fF, zero against the sq load pole
xn_ts v_s nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=6   ; 0.6 mA
xn_tr v_r nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=6
xr_qc vdd sq_c vss rppd w=2u l=1.02u b=0                                      ; 167 ohm, drops the cubic quad 0.2 V
xr_qp sq_c sq_p vss rppd w=2u l=2.3u b=0                                     ; 333 ohm, sq at vdd - 0.4 V
xr_qn sq_c sq_n vss rppd w=2u l=2.3u b=0

* DATA FOLLOWERS
xq_fp vdd y_p f_p vss npn13G2 Nx=1
xq_fn vdd y_n f_n vss npn13G2 Nx=1
xn_fp f_p nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=2   ; 200 uA
xn_fn f_n nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=2

* CUBIC PRODUCT
* x_eq on a degenerated lv pair fed from M, A^2 - x_eq^2 on the undegenerated quad.
xm_a q_a f_p t_a vss sg13_lv_nmos w=20u l=0.13u ng=4 as=3.4p ad=3.4p ps=24u pd=24u
xm_b q_b f_n t_b vss sg13_lv_nmos w=20u l=0.13u ng=4 as=3.4p ad=3.4p ps=24u pd=24u
xr_dg t_a t_b vss rppd w=2u l=0.66u b=0                                      ; 120 ohm
xn_ta t_a nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=5   ; 0.5 mA
xn_tb t_b nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=5
xq_11 c_n sq_p q_a vss npn13G2 Nx=1
xq_12 c_n sq_p q_a vss npn13G2 Nx=1
xq_13 c_n sq_p q_a vss npn13G2 Nx=1
xq_14 c_n sq_p q_a vss npn13G2 Nx=1
xq_21 c_p sq_n q_a vss npn13G2 Nx=1
xq_22 c_p sq_n q_a vss npn13G2 Nx=1
xq_23 c_p sq_n q_a vss npn13G2 Nx=1
xq_24 c_p sq_n q_a vss npn13G2 Nx=1
xq_31 c_p sq_p q_b vss npn13G2 Nx=1
xq_32 c_p sq_p q_b vss npn13G2 Nx=1
xq_33 c_p sq_p q_b vss npn13G2 Nx=1
xq_34 c_p sq_p q_b vss npn13G2 Nx=1
xq_41 c_n sq_n q_b vss npn13G2 Nx=1
xq_42 c_n sq_n q_b vss npn13G2 Nx=1
xq_43 c_n sq_n q_b vss npn13G2 Nx=1
xq_44 c_n sq_n q_b vss npn13G2 Nx=1
xr_cc vdd c_c vss rppd w=2u l=1.27u b=0                                      ; 200 ohm
* The loads are wide, because their mismatch lands on e whatever x_eq does.
xr_cp c_c c_p vss rppd w=4u l=9.55u b=0                                      ; 700 ohm, c at vdd - 0.55 V
xr_cn c_c c_n vss rppd w=4u l=9.55u b=0

* OUTPUT FOLLOWERS
* e sits at vdd - 0.55 V - VBE, near wcm, which leaves the gradient multipliers' PMOS tails 0.4 V.
* Four units a side, because each npn13G2 instance draws its own area error and e carries it as
* an offset. With the data running, e's offset times the regressors' own offset at the gradient
* quads is a static gradient, which walked the weights off under mismatch.
xq_op1 vdd c_p e_p vss npn13G2 Nx=1
xq_op2 vdd c_p e_p vss npn13G2 Nx=1
xq_op3 vdd c_p e_p vss npn13G2 Nx=1
xq_op4 vdd c_p e_p vss npn13G2 Nx=1
xq_on1 vdd c_n e_n vss npn13G2 Nx=1
xq_on2 vdd c_n e_n vss npn13G2 Nx=1
xq_on3 vdd c_n e_n vss npn13G2 Nx=1
xq_on4 vdd c_n e_n vss npn13G2 Nx=1
xn_op e_p nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=6   ; 600 uA, drives both PMOS pairs
xn_on e_n nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=6

* WIRE LOADS
xcw_sqp sq_p vss cparasitic c=10f
xcw_sqn sq_n vss cparasitic c=10f
xcw_cp c_p vss cparasitic c=10f
xcw_cn c_n vss cparasitic c=10f
xcw_ep e_p vss cparasitic c=10f
xcw_en e_n vss cparasitic c=10f
.ends aegeq_errcore
