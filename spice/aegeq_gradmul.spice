.subckt aegeq_gradmul e_p e_n r_p r_n g_p g_n nb pb vdd vss

* REGRESSOR BUFFER
* An NMOS pair, because an npn CE stage with its base and collector both at H would take its
* collector more than 0.2 V under its base at 1.3 A. The gate resistors and the buffer's gate
* capacitance form the first pole of the regressor delay, and the drain loads with the quad's base
* capacitance form the second. Together they hold r at the quad about 50 ps behind e.
xr_in r_p r_n vss rppd w=1u l=7.423u b=0                                           ; 2 kohm, the delay line's design load
xr_gp r_p a_p vss rppd w=1u l=9.346u b=0                                           ; 2.5 kohm, isolates the gate capacitance
xr_gn r_n a_n vss rppd w=1u l=9.346u b=0
xm_bp d_n a_p s_p vss sg13_hv_nmos w=14u l=0.45u ng=2 as=1.68p ad=1.68p ps=15.2u pd=15.2u
xm_bn d_p a_n s_n vss sg13_hv_nmos w=14u l=0.45u ng=2 as=1.68p ad=1.68p ps=15.2u pd=15.2u
xr_sp s_p t_b vss rppd w=4u l=0.962u b=0                                           ; 80 ohm, gain 1.25
xr_sn s_n t_b vss rppd w=4u l=0.962u b=0
xn_tb t_b nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=3   ; 0.3 mA
xr_dp vdd d_p vss rppd w=2u l=9.985u b=0                                           ; 1333 ohm, d at H
xr_dn vdd d_n vss rppd w=2u l=9.985u b=0
xr_bp d_p b_p vss rppd w=1u l=0.885u b=0                                           ; 300 ohm
xr_bn d_n b_n vss rppd w=1u l=0.885u b=0

* QUAD
* 16 unit devices a group, because every npn13G2 instance draws its own 10 percent area error.
* The emitter resistors stretch the linear range to the regressor's swing, which shrinks the
* quad's offset against full scale. That offset is the one drift term that the data does not chop.
xq_100 g_n b_p m_1 vss npn13G2 Nx=1
xq_101 g_n b_p m_1 vss npn13G2 Nx=1
xq_102 g_n b_p m_1 vss npn13G2 Nx=1
xq_103 g_n b_p m_1 vss npn13G2 Nx=1
xq_104 g_n b_p m_1 vss npn13G2 Nx=1
xq_105 g_n b_p m_1 vss npn13G2 Nx=1
xq_106 g_n b_p m_1 vss npn13G2 Nx=1
xq_107 g_n b_p m_1 vss npn13G2 Nx=1
xq_108 g_n b_p m_1 vss npn13G2 Nx=1
xq_109 g_n b_p m_1 vss npn13G2 Nx=1
xq_110 g_n b_p m_1 vss npn13G2 Nx=1
xq_111 g_n b_p m_1 vss npn13G2 Nx=1
xq_112 g_n b_p m_1 vss npn13G2 Nx=1
xq_113 g_n b_p m_1 vss npn13G2 Nx=1
xq_114 g_n b_p m_1 vss npn13G2 Nx=1
xq_115 g_n b_p m_1 vss npn13G2 Nx=1
xq_200 g_p b_n m_2 vss npn13G2 Nx=1
xq_201 g_p b_n m_2 vss npn13G2 Nx=1
xq_202 g_p b_n m_2 vss npn13G2 Nx=1
xq_203 g_p b_n m_2 vss npn13G2 Nx=1
xq_204 g_p b_n m_2 vss npn13G2 Nx=1
xq_205 g_p b_n m_2 vss npn13G2 Nx=1
xq_206 g_p b_n m_2 vss npn13G2 Nx=1
xq_207 g_p b_n m_2 vss npn13G2 Nx=1
xq_208 g_p b_n m_2 vss npn13G2 Nx=1
xq_209 g_p b_n m_2 vss npn13G2 Nx=1
xq_210 g_p b_n m_2 vss npn13G2 Nx=1
xq_211 g_p b_n m_2 vss npn13G2 Nx=1
xq_212 g_p b_n m_2 vss npn13G2 Nx=1
xq_213 g_p b_n m_2 vss npn13G2 Nx=1
xq_214 g_p b_n m_2 vss npn13G2 Nx=1
xq_215 g_p b_n m_2 vss npn13G2 Nx=1
xq_300 g_p b_p m_3 vss npn13G2 Nx=1
xq_301 g_p b_p m_3 vss npn13G2 Nx=1
xq_302 g_p b_p m_3 vss npn13G2 Nx=1
xq_303 g_p b_p m_3 vss npn13G2 Nx=1
xq_304 g_p b_p m_3 vss npn13G2 Nx=1
xq_305 g_p b_p m_3 vss npn13G2 Nx=1
xq_306 g_p b_p m_3 vss npn13G2 Nx=1
xq_307 g_p b_p m_3 vss npn13G2 Nx=1
xq_308 g_p b_p m_3 vss npn13G2 Nx=1
xq_309 g_p b_p m_3 vss npn13G2 Nx=1
xq_310 g_p b_p m_3 vss npn13G2 Nx=1
xq_311 g_p b_p m_3 vss npn13G2 Nx=1
xq_312 g_p b_p m_3 vss npn13G2 Nx=1
xq_313 g_p b_p m_3 vss npn13G2 Nx=1
xq_314 g_p b_p m_3 vss npn13G2 Nx=1
xq_315 g_p b_p m_3 vss npn13G2 Nx=1
xq_400 g_n b_n m_4 vss npn13G2 Nx=1
xq_401 g_n b_n m_4 vss npn13G2 Nx=1
xq_402 g_n b_n m_4 vss npn13G2 Nx=1
xq_403 g_n b_n m_4 vss npn13G2 Nx=1
xq_404 g_n b_n m_4 vss npn13G2 Nx=1
xq_405 g_n b_n m_4 vss npn13G2 Nx=1
xq_406 g_n b_n m_4 vss npn13G2 Nx=1
xq_407 g_n b_n m_4 vss npn13G2 Nx=1
xq_408 g_n b_n m_4 vss npn13G2 Nx=1
xq_409 g_n b_n m_4 vss npn13G2 Nx=1
xq_410 g_n b_n m_4 vss npn13G2 Nx=1
xq_411 g_n b_n m_4 vss npn13G2 Nx=1
xq_412 g_n b_n m_4 vss npn13G2 Nx=1
xq_413 g_n b_n m_4 vss npn13G2 Nx=1
xq_414 g_n b_n m_4 vss npn13G2 Nx=1
xq_415 g_n b_n m_4 vss npn13G2 Nx=1
xr_e1 m_1 q_a vss rppd w=6u l=22.81u b=0                        ; 1000 ohm, wide for matching
xr_e2 m_2 q_a vss rppd w=6u l=22.81u b=0
xr_e3 m_3 q_b vss rppd w=6u l=22.81u b=0
xr_e4 m_4 q_b vss rppd w=6u l=22.81u b=0

* FOLDED ERROR PAIR
* A higher e_p leaves more of the 0.2 mA sink in side a.
xp_a q_a e_p s_e vdd sg13_hv_pmos w=160u l=0.45u ng=8 as=19.2p ad=19.2p ps=172u pd=172u
xp_b q_b e_n s_e vdd sg13_hv_pmos w=160u l=0.45u ng=8 as=19.2p ad=19.2p ps=172u pd=172u
xp_t s_e pb vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u m=2    ; 0.2 mA
xn_a q_a nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=2      ; 0.2 mA sink
xn_b q_b nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=2

* LOADS
* Wide resistors for matching, because their DC drop is the largest static term after the quad.
xr_lp vdd g_p vss rppd w=10u l=76.65u b=0                          ; 2000 ohm, g at vdd - 0.2 V
xr_ln vdd g_n vss rppd w=10u l=76.65u b=0
xc_g g_p g_n cap_cmim w=10u l=10u                              ; output pole

* WIRE LOADS
xcw_rp r_p vss cparasitic c=3f
xcw_rn r_n vss cparasitic c=3f
xcw_dp d_p vss cparasitic c=3f
xcw_dn d_n vss cparasitic c=3f
xcw_bp b_p vss cparasitic c=5f
xcw_bn b_n vss cparasitic c=5f
xcw_qa q_a vss cparasitic c=10f
xcw_qb q_b vss cparasitic c=10f
.ends aegeq_gradmul
