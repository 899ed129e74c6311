.subckt aegeq_tapmul d_p d_n w_p w_n o_p o_n nb pb vdd vss

* DATA ATTENUATOR
* Data is divided by 5, so 1.3 A reaches the quad bases as 26 mV. The quad's emitter resistance
* keeps that within 4% of a straight line at every corner.
xr_sp d_p b_p vss rppd w=1u l=2.859u b=0                                      ; series, 809 ohm, 1 kohm a side with the shunt
xr_sn d_n b_n vss rppd w=1u l=2.859u b=0
xr_sh b_p b_n vss rppd w=2u l=2.855u b=0                                      ; shunt, 405 ohm

* QUAD
xq_1 o_n b_p e_a vss npn13G2 Nx=2                                            ; two emitters, 15 ohm of emitter resistance and about 25 fF on each base
xq_2 o_p b_n e_a vss npn13G2 Nx=2
xq_3 o_p b_p e_b vss npn13G2 Nx=2
xq_4 o_n b_n e_b vss npn13G2 Nx=2

* FOLDED WEIGHT PAIR
* Each side takes its current out of a 1.9 mA sink, so a higher w_p leaves more current in pair a.
* The sinks are 0.1 mA smaller than the tail to cut the quads' resting current and the common
* loads' drop. One quad side then cuts off only beyond 95% steering, past the weights' full scale.
xp_a e_a w_p s_w vdd sg13_hv_pmos w=600u l=0.45u ng=30 as=72p ad=72p ps=624u pd=624u   ; 1 mA at VSG 1.0 V leaves the tail 0.44 V, full steering at 0.3 V
xp_b e_b w_n s_w vdd sg13_hv_pmos w=600u l=0.45u ng=30 as=72p ad=72p ps=624u pd=624u
xp_tail s_w pb vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u m=20  ; 2 mA
xn_a e_a nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=19   ; 1.9 mA sink
xn_b e_b nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=19

* No wire loads: the cell is drawn in the core layout, whose extracted netlist holds its wiring.
.ends aegeq_tapmul
