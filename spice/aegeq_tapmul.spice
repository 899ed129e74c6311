.subckt aegeq_tapmul d_p d_n w_p w_n o_p o_n nb pb vdd vss

* DATA ATTENUATOR
* The quad runs undegenerated, because a degenerated quad barely multiplies by its tail current.
* Data is divided by about 7 so that 1.3 A reaches 0.6 of 2 VT at the quad, where tanh keeps
* within 4% of a straight line.
xr_sp d_p b_p vss rppd w=1u l=3.08u b=0                                       ; series, 870 ohm
xr_sn d_n b_n vss rppd w=1u l=3.08u b=0
xr_sh b_p b_n vss rppd w=2u l=1.91u b=0                                       ; shunt, 283 ohm

* QUAD
xq_1 o_n b_p e_a vss npn13G2 Nx=8                                            ; eight emitters, so the 29 ohm emitter resistance of one emitter drops to 4 ohm
xq_2 o_p b_n e_a vss npn13G2 Nx=8
xq_3 o_p b_p e_b vss npn13G2 Nx=8
xq_4 o_n b_n e_b vss npn13G2 Nx=8

* FOLDED WEIGHT PAIR
* Each side takes its current out of a 2 mA sink, so a higher w_p leaves more current in pair a.
xp_a e_a w_p s_w vdd sg13_hv_pmos w=600u l=0.45u ng=30 as=72p ad=72p ps=624u pd=624u   ; 1 mA at VSG 1.0 V leaves the tail 0.44 V, full steering at 0.3 V
xp_b e_b w_n s_w vdd sg13_hv_pmos w=600u l=0.45u ng=30 as=72p ad=72p ps=624u pd=624u
xp_tail s_w pb vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u m=20  ; 2 mA
xn_a e_a nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=20   ; 2 mA sink
xn_b e_b nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=20

* WIRE LOADS
xcw_ea e_a vss cparasitic c=5f
xcw_eb e_b vss cparasitic c=5f
.ends aegeq_tapmul
