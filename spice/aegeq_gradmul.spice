.subckt aegeq_gradmul e_p e_n r_p r_n g_p g_n nb pb vdd vss

* REGRESSOR ATTENUATOR
* The quad takes r at 0.385 of its swing, 1.5 x 2VT at A, so it is close to switching there.
xr_sp r_p b_p vss rppd w=1u l=3.6u b=0                                       ; 1 kohm
xr_sn r_n b_n vss rppd w=1u l=3.6u b=0
xr_sh b_p b_n vss rppd w=1u l=4.57u b=0                                      ; 1.25 kohm

* QUAD
* Sixteen unit devices a side, because each npn13G2 instance draws its own 10 percent area error and
* the quad's own offset is the one static drift term that the data does not chop.
xq_100 g_n b_p q_a vss npn13G2 Nx=1
xq_101 g_n b_p q_a vss npn13G2 Nx=1
xq_102 g_n b_p q_a vss npn13G2 Nx=1
xq_103 g_n b_p q_a vss npn13G2 Nx=1
xq_104 g_n b_p q_a vss npn13G2 Nx=1
xq_105 g_n b_p q_a vss npn13G2 Nx=1
xq_106 g_n b_p q_a vss npn13G2 Nx=1
xq_107 g_n b_p q_a vss npn13G2 Nx=1
xq_108 g_n b_p q_a vss npn13G2 Nx=1
xq_109 g_n b_p q_a vss npn13G2 Nx=1
xq_110 g_n b_p q_a vss npn13G2 Nx=1
xq_111 g_n b_p q_a vss npn13G2 Nx=1
xq_112 g_n b_p q_a vss npn13G2 Nx=1
xq_113 g_n b_p q_a vss npn13G2 Nx=1
xq_114 g_n b_p q_a vss npn13G2 Nx=1
xq_115 g_n b_p q_a vss npn13G2 Nx=1
xq_200 g_p b_n q_a vss npn13G2 Nx=1
xq_201 g_p b_n q_a vss npn13G2 Nx=1
xq_202 g_p b_n q_a vss npn13G2 Nx=1
xq_203 g_p b_n q_a vss npn13G2 Nx=1
xq_204 g_p b_n q_a vss npn13G2 Nx=1
xq_205 g_p b_n q_a vss npn13G2 Nx=1
xq_206 g_p b_n q_a vss npn13G2 Nx=1
xq_207 g_p b_n q_a vss npn13G2 Nx=1
xq_208 g_p b_n q_a vss npn13G2 Nx=1
xq_209 g_p b_n q_a vss npn13G2 Nx=1
xq_210 g_p b_n q_a vss npn13G2 Nx=1
xq_211 g_p b_n q_a vss npn13G2 Nx=1
xq_212 g_p b_n q_a vss npn13G2 Nx=1
xq_213 g_p b_n q_a vss npn13G2 Nx=1
xq_214 g_p b_n q_a vss npn13G2 Nx=1
xq_215 g_p b_n q_a vss npn13G2 Nx=1
xq_300 g_p b_p q_b vss npn13G2 Nx=1
xq_301 g_p b_p q_b vss npn13G2 Nx=1
xq_302 g_p b_p q_b vss npn13G2 Nx=1
xq_303 g_p b_p q_b vss npn13G2 Nx=1
xq_304 g_p b_p q_b vss npn13G2 Nx=1
xq_305 g_p b_p q_b vss npn13G2 Nx=1
xq_306 g_p b_p q_b vss npn13G2 Nx=1
xq_307 g_p b_p q_b vss npn13G2 Nx=1
xq_308 g_p b_p q_b vss npn13G2 Nx=1
xq_309 g_p b_p q_b vss npn13G2 Nx=1
xq_310 g_p b_p q_b vss npn13G2 Nx=1
xq_311 g_p b_p q_b vss npn13G2 Nx=1
xq_312 g_p b_p q_b vss npn13G2 Nx=1
xq_313 g_p b_p q_b vss npn13G2 Nx=1
xq_314 g_p b_p q_b vss npn13G2 Nx=1
xq_315 g_p b_p q_b vss npn13G2 Nx=1
xq_400 g_n b_n q_b vss npn13G2 Nx=1
xq_401 g_n b_n q_b vss npn13G2 Nx=1
xq_402 g_n b_n q_b vss npn13G2 Nx=1
xq_403 g_n b_n q_b vss npn13G2 Nx=1
xq_404 g_n b_n q_b vss npn13G2 Nx=1
xq_405 g_n b_n q_b vss npn13G2 Nx=1
xq_406 g_n b_n q_b vss npn13G2 Nx=1
xq_407 g_n b_n q_b vss npn13G2 Nx=1
xq_408 g_n b_n q_b vss npn13G2 Nx=1
xq_409 g_n b_n q_b vss npn13G2 Nx=1
xq_410 g_n b_n q_b vss npn13G2 Nx=1
xq_411 g_n b_n q_b vss npn13G2 Nx=1
xq_412 g_n b_n q_b vss npn13G2 Nx=1
xq_413 g_n b_n q_b vss npn13G2 Nx=1
xq_414 g_n b_n q_b vss npn13G2 Nx=1
xq_415 g_n b_n q_b vss npn13G2 Nx=1

* FOLDED ERROR PAIR
* A higher e_p leaves more of the 0.8 mA sink in side a.
xp_a q_a e_p s_e vdd sg13_hv_pmos w=160u l=0.45u ng=8 as=19.2p ad=19.2p ps=172u pd=172u
xp_b q_b e_n s_e vdd sg13_hv_pmos w=160u l=0.45u ng=8 as=19.2p ad=19.2p ps=172u pd=172u
xp_t s_e pb vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u m=8    ; 0.8 mA
xn_a q_a nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=8      ; 0.8 mA sink
xn_b q_b nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=8

* LOADS
* 625 ohm puts g 0.25 V under vdd. The shunt sets the differential gain and the capacitor the 1 GHz pole.
xr_lp vdd g_p vss rppd w=1u l=2.15u b=0                                      ; 625 ohm
xr_ln vdd g_n vss rppd w=1u l=2.15u b=0
xr_g g_p g_n vss rppd w=1u l=5.53u b=0                                       ; 1.5 kohm
xc_g g_p g_n cap_cmim w=12.65u l=12.65u                                      ; 240 fF

* WIRE LOADS
xcw_qa q_a vss cparasitic c=10f
xcw_qb q_b vss cparasitic c=10f
.ends aegeq_gradmul
