.subckt aegeq_gradmul e_p e_n r_p r_n rx_p rx_n g_p g_n nb pb vdd vss

* REGRESSOR NETWORK
* The quad sees its own regressor less 0.7 of the other tap's, r - 0.7 rx. The two taps' regressors
* lie T/2 apart on a band-limited signal and correlate (0.64 in the lane at tt), so plain
* regressors leave the echo mode many times slower than the gain mode. The cross term slows the gain mode and
* speeds the echo mode, and the loop settles where it did, because the pair of products is zero
* where the plain pair is. Passive, so the regressor path has no pole slower than the error path's.
* Each delay output sees 750 ohm a side, half in this network and half in the other tap's.
xr_sp r_p a_p vss rppd w=1u l=2.141u b=0                                           ; own regressor, 620 ohm
xr_sn r_n a_n vss rppd w=1u l=2.141u b=0
xr_xp rx_n a_p vss rppd w=1u l=3.176u b=0                                          ; other regressor, 885 ohm, ratio 0.7
xr_xn rx_p a_n vss rppd w=1u l=3.176u b=0

* QUAD
* 16 unit devices a group, because every npn13G2 instance draws its own 10 percent area error.
* Its offset at zero regressor is the one drift term that the data does not chop. Each group runs
* at 175 uA, and 100 ohm of degeneration lets the regressor at A nearly switch the quad, which
* keeps that offset small against full scale. Less degeneration raises the loop gain but worsens
* the drift, more makes the loop too slow.
xq_100 g_n a_p m_1 vss npn13G2 Nx=1
xq_101 g_n a_p m_1 vss npn13G2 Nx=1
xq_102 g_n a_p m_1 vss npn13G2 Nx=1
xq_103 g_n a_p m_1 vss npn13G2 Nx=1
xq_104 g_n a_p m_1 vss npn13G2 Nx=1
xq_105 g_n a_p m_1 vss npn13G2 Nx=1
xq_106 g_n a_p m_1 vss npn13G2 Nx=1
xq_107 g_n a_p m_1 vss npn13G2 Nx=1
xq_108 g_n a_p m_1 vss npn13G2 Nx=1
xq_109 g_n a_p m_1 vss npn13G2 Nx=1
xq_110 g_n a_p m_1 vss npn13G2 Nx=1
xq_111 g_n a_p m_1 vss npn13G2 Nx=1
xq_112 g_n a_p m_1 vss npn13G2 Nx=1
xq_113 g_n a_p m_1 vss npn13G2 Nx=1
xq_114 g_n a_p m_1 vss npn13G2 Nx=1
xq_115 g_n a_p m_1 vss npn13G2 Nx=1
xq_200 g_p a_n m_2 vss npn13G2 Nx=1
xq_201 g_p a_n m_2 vss npn13G2 Nx=1
xq_202 g_p a_n m_2 vss npn13G2 Nx=1
xq_203 g_p a_n m_2 vss npn13G2 Nx=1
xq_204 g_p a_n m_2 vss npn13G2 Nx=1
xq_205 g_p a_n m_2 vss npn13G2 Nx=1
xq_206 g_p a_n m_2 vss npn13G2 Nx=1
xq_207 g_p a_n m_2 vss npn13G2 Nx=1
xq_208 g_p a_n m_2 vss npn13G2 Nx=1
xq_209 g_p a_n m_2 vss npn13G2 Nx=1
xq_210 g_p a_n m_2 vss npn13G2 Nx=1
xq_211 g_p a_n m_2 vss npn13G2 Nx=1
xq_212 g_p a_n m_2 vss npn13G2 Nx=1
xq_213 g_p a_n m_2 vss npn13G2 Nx=1
xq_214 g_p a_n m_2 vss npn13G2 Nx=1
xq_215 g_p a_n m_2 vss npn13G2 Nx=1
xq_300 g_p a_p m_3 vss npn13G2 Nx=1
xq_301 g_p a_p m_3 vss npn13G2 Nx=1
xq_302 g_p a_p m_3 vss npn13G2 Nx=1
xq_303 g_p a_p m_3 vss npn13G2 Nx=1
xq_304 g_p a_p m_3 vss npn13G2 Nx=1
xq_305 g_p a_p m_3 vss npn13G2 Nx=1
xq_306 g_p a_p m_3 vss npn13G2 Nx=1
xq_307 g_p a_p m_3 vss npn13G2 Nx=1
xq_308 g_p a_p m_3 vss npn13G2 Nx=1
xq_309 g_p a_p m_3 vss npn13G2 Nx=1
xq_310 g_p a_p m_3 vss npn13G2 Nx=1
xq_311 g_p a_p m_3 vss npn13G2 Nx=1
xq_312 g_p a_p m_3 vss npn13G2 Nx=1
xq_313 g_p a_p m_3 vss npn13G2 Nx=1
xq_314 g_p a_p m_3 vss npn13G2 Nx=1
xq_315 g_p a_p m_3 vss npn13G2 Nx=1
xq_400 g_n a_n m_4 vss npn13G2 Nx=1
xq_401 g_n a_n m_4 vss npn13G2 Nx=1
xq_402 g_n a_n m_4 vss npn13G2 Nx=1
xq_403 g_n a_n m_4 vss npn13G2 Nx=1
xq_404 g_n a_n m_4 vss npn13G2 Nx=1
xq_405 g_n a_n m_4 vss npn13G2 Nx=1
xq_406 g_n a_n m_4 vss npn13G2 Nx=1
xq_407 g_n a_n m_4 vss npn13G2 Nx=1
xq_408 g_n a_n m_4 vss npn13G2 Nx=1
xq_409 g_n a_n m_4 vss npn13G2 Nx=1
xq_410 g_n a_n m_4 vss npn13G2 Nx=1
xq_411 g_n a_n m_4 vss npn13G2 Nx=1
xq_412 g_n a_n m_4 vss npn13G2 Nx=1
xq_413 g_n a_n m_4 vss npn13G2 Nx=1
xq_414 g_n a_n m_4 vss npn13G2 Nx=1
xq_415 g_n a_n m_4 vss npn13G2 Nx=1
xr_e1 m_1 q_a vss rppd w=12u l=4.6u b=0                          ; 100 ohm, wide for matching
xr_e2 m_2 q_a vss rppd w=12u l=4.6u b=0
xr_e3 m_3 q_b vss rppd w=12u l=4.6u b=0
xr_e4 m_4 q_b vss rppd w=12u l=4.6u b=0

* FOLDED ERROR PAIR
* A higher e_p leaves more of the 0.7 mA sink in side a.
xp_a q_a e_p s_e vdd sg13_hv_pmos w=240u l=0.45u ng=12 as=28.8p ad=28.8p ps=258u pd=258u    ; wide for gm at 0.35 mA a side; its drain node is a 70 ps lag on e
xp_b q_b e_n s_e vdd sg13_hv_pmos w=240u l=0.45u ng=12 as=28.8p ad=28.8p ps=258u pd=258u
xp_t s_e pb vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u m=7    ; 0.7 mA
xn_a q_a nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=7      ; 0.7 mA sink
xn_b q_b nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=7

* LOADS
* Wide resistors for matching, because their DC drop is the largest static term after the quad.
* No capacitor here: the gradient node's RC is a lag inside the adaptation loop.
xr_lp vdd g_p vss rppd w=10u l=23u b=0                             ; 600 ohm, g at vdd - 0.2 V
xr_ln vdd g_n vss rppd w=10u l=23u b=0

* WIRE LOADS
xcw_rp r_p vss cparasitic c=3f
xcw_rn r_n vss cparasitic c=3f
xcw_xp rx_p vss cparasitic c=3f
xcw_xn rx_n vss cparasitic c=3f
xcw_ap a_p vss cparasitic c=8f                                                      ; network and quad base wiring
xcw_an a_n vss cparasitic c=8f
xcw_qa q_a vss cparasitic c=10f
xcw_qb q_b vss cparasitic c=10f
.ends aegeq_gradmul
