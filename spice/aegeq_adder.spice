.subckt aegeq_adder o_p o_n y_p y_n nb vdd vss

* COMMON LOADS
* Both multipliers' quads (4 mA) share these. The 0.4 V drop puts o at H - 0.2 V, the lowest
* collector level the quads may take, because it doubles the signal a 0.2 V drop would give.
xr_cp vdd o_p vss rppd w=2u l=1.27u b=0                                      ; 200 ohm at 2 mA
xr_cn vdd o_n vss rppd w=2u l=1.27u b=0

* FIRST GAIN STAGE
* Two stages of 1.6 rather than one of 2.6, because a 0.2 V load drop limits a single stage to
* R_E = 2 re at that gain, which compresses 1.3 A by 3%.
xq_1p m_p o_p e1_p vss npn13G2 Nx=4                                          ; 1.5 mA, four emitters for 7 ohm of emitter resistance
xq_1n m_n o_n e1_n vss npn13G2 Nx=4
xr_e1p e1_p tail1 vss rppd w=4u l=0.64u b=0                                  ; 59 ohm, gain 1.6
xr_e1n e1_n tail1 vss rppd w=4u l=0.64u b=0
xr_l1p vdd m_p vss rppd w=2u l=0.75u b=0                                     ; 133 ohm, m at H
xr_l1n vdd m_n vss rppd w=2u l=0.75u b=0
xn_tail1 tail1 nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=30  ; 3 mA

* SECOND GAIN STAGE
xq_2p y_p m_p e2_p vss npn13G2 Nx=4                                          ; 2.5 mA, four emitters keep the internal resistance small
xq_2n y_n m_n e2_n vss npn13G2 Nx=4
xr_e2p e2_p tail2 vss rsil w=5u l=14.4u b=0                                  ; 22 ohm, gain 1.6, wide for 2.5 mA
xr_e2n e2_n tail2 vss rsil w=5u l=14.4u b=0
xr_l2p vdd y_p vss rppd w=4u l=0.96u b=0                                     ; 80 ohm, y at H
xr_l2n vdd y_n vss rppd w=4u l=0.96u b=0
xn_tail2 tail2 nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=50  ; 5 mA

* WIRE LOADS
xcw_op o_p vss cparasitic c=10f
xcw_on o_n vss cparasitic c=10f
xcw_mp m_p vss cparasitic c=5f
xcw_mn m_n vss cparasitic c=5f
xcw_yp y_p vss cparasitic c=10f
xcw_yn y_n vss cparasitic c=10f
.ends aegeq_adder
